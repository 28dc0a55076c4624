DILAS output capacitance
.include blocks/dilas_cap.spice

* small signal at 100 kHz through 1 kohm, on 1.2 V and on the supply, the highest
* level VOUT reaches with the array fully on
vdrive drive 0 dc 1.2 ac 1
rdrive drive meter 1k
vmeter meter vout 0
xcap vout 0 dilas_cap

vdrive_top drive_top 0 dc {vdd} ac 1
rdrive_top drive_top meter_top 1k
vmeter_top meter_top vout_top 0
xcap_top vout_top 0 dilas_cap

.ac lin 1 100k 100k

.control
run
let omega = 2 * pi * real(frequency)
let cap_pf = imag(i(vmeter) / v(vout)) / omega * 1e12
let cap_top_pf = imag(i(vmeter_top) / v(vout_top)) / omega * 1e12
print cap_pf cap_top_pf
.endc
.end
