DILAS comparator offset, hysteresis and delay
.include blocks/dilas_core.spice

* supply, with the core on its own ammeter
vin vin 0 {vdd}
vcore vin vin_core 0

* reference through 10 kohm
vref vref_drive 0 1.2
rref vref_drive vref 10k

* sensed output through 1 kohm, relative to vref: down and up across vref at
* 0.5 mV/us within 15 mV and 10 mV/us out to 80 mV, for the trip points, then
* one fall at 0.03 mV/ns and one rise at 0.1 mV/ns over the same 80 mV, for the delay
.param lo={1.2-0.08} low={1.2-0.015} high={1.2+0.015} hi={1.2+0.08}
vsense sense_drive 0 pwl(
+ 0 {hi} 1u {hi} 7.5u {high} 67.5u {low} 74u {lo}
+ 75u {lo} 81.5u {low} 141.5u {high} 148u {hi}
+ 149u {hi} 154.3333u {lo} 155.5u {lo} 157.1u {hi} 157.6u {hi})
rsense sense_drive vout 1k

xcore vin_core 0 vref vout up dilas_core

* controller input cells on up
.include benches/up_load.spice

.save v(vin) v(vref) v(vout) v(up) i(vcore)
* tight truncation error so the output edge is resolved to well under 1 ns
.options trtol=1
.tran 10n 157.6u

.control
run
let half = 0.5*v(vin)
let vd = v(vout) - v(vref)
let icore = i(vcore)

* trip points from the slow ramps
meas tran t_trip_low when v(up)=half rise=1 from=1u to=74.5u
meas tran t_trip_high when v(up)=half fall=1 from=75u to=148.5u
meas tran trip_low find vd at=t_trip_low
meas tran trip_high find vd at=t_trip_high
let trip_low_mv = 1e3*trip_low
let trip_high_mv = 1e3*trip_high

* delay from the input crossing its trip point to up crossing half of vin
let vd_low = vd - trip_low
let vd_high = vd - trip_high
meas tran t_in_fall when vd_low=0 fall=1 from=149u to=154.4u
meas tran t_up_rise when v(up)=half rise=1 from=149u to=155.5u
meas tran t_in_rise when vd_high=0 rise=1 from=155.5u to=157.2u
meas tran t_up_fall when v(up)=half fall=1 from=155.5u to=157.6u
let delay_fall_ns = 1e9*(t_up_rise - t_in_fall)
let delay_rise_ns = 1e9*(t_up_fall - t_in_rise)

* currents in quiet windows: the buffer is off while up is high, so the
* step between the two states is the buffer current
meas tran icore_up_low avg icore from=148.3u to=149u
meas tran icore_up_high avg icore from=74.3u to=75u
let icore_ua = 1e6*icore_up_low
let ibuf_ua = 1e6*(icore_up_low - icore_up_high)

print trip_low_mv trip_high_mv delay_fall_ns delay_rise_ns ibuf_ua icore_ua
.endc
.end
