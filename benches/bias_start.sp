DILAS bias start-up on a slow supply
.include blocks/dilas_core.spice
.param ramp=100u held=0
.param settle={ramp+5u}

* supply ramped from 0 V, with the core on its own ammeter
* held=1 puts VIN at its final value from the start with the bias line pulled to 0 V in the
* initial operating point, the zero-current state that only the start-up branch leaves
vin vin 0 pwl(0 {held*vdd} {ramp} {vdd})
vcore vin vin_core 0
.ic v(xcore.nbias)=0

* reference through 10 kohm
vref vref_drive 0 1.2
rref vref_drive vref 10k

* sensed output through 1 kohm
* it sits 10 mV above vref while the tail is read, so that up is low and the buffer
* conducts, then moves 10 mV below vref, where the buffer is off
vsense sense_drive 0 pwl(0 1.21 {settle+1u} 1.21 {settle+1.5u} 1.19)
rsense sense_drive vout 1k

xcore vin_core 0 vref vout up dilas_core

* controller input cells on up
.include benches/up_load.spice

* tail replica
* The extracted core has no device names to read a current from, so four units like the tail
* copy it from the core's bias line, reached by its inner name, which the schematic and the
* extracted netlist share. A misspelt name makes a new node silently, and the row then fails on
* a tail near zero. The drain sits at the tail's voltage at tt.
vtail tail_hold 0 0.55
vtail_meter tail_hold tail_replica 0
xrt1 tail_replica xcore.nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt2 tail_replica xcore.nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt3 tail_replica xcore.nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt4 tail_replica xcore.nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(vin) v(up) v(xcore.nbias) i(vcore) i(vtail_meter)
.tran 10n {settle+5u} 0 50n

* tail and core current at the reading, and the buffer's share of the core current
.meas tran tail find i(vtail_meter) at={settle}
.meas tran tail_ua param='tail*1e6'
.meas tran nbias_v find v(xcore.nbias) at={settle}
.meas tran up_v find v(up) at={settle}
.meas tran icore_up_low find i(vcore) at={settle}
.meas tran icore_up_high find i(vcore) at={settle+4u}
.meas tran icore_ua param='icore_up_low*1e6'
.meas tran ibuf_ua param='(icore_up_low-icore_up_high)*1e6'
.end
