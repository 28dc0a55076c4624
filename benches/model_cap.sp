DILAS output capacitance at 1.2 V

* small signal at 100 kHz through 1 kohm
vdrive drive 0 dc 1.2 ac 1
rdrive drive meter 1k
vmeter meter vout 0
xcap vout 0 dilas_cap

.ac lin 1 100k 100k

.control
set num_threads=1
run
let omega = 2 * pi * real(frequency)
let cap_pf = imag(i(vmeter) / v(vout)) / omega * 1e12
print cap_pf
quit
.endc
.end
