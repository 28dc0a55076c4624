DILAS input current with no load
.include blocks/dilas_top.spice
.include benches/harness.spice
.param t_from=4u t_to=14u

.ic v(vout)=1.2
.save v(vout) i(vin)
* steps of at most 5 ns, with the fixture's damped trapezoidal rule: with 20 ns steps the
* controller's flops flipped between clock edges (doc/failures.rst)
.tran 1n {t_to} 0 5n

.meas tran iin avg i(vin) from={t_from} to={t_to}
.meas tran iin_ua param='-iin*1e6'
.meas tran vout_end find v(vout) at={t_to}
.end
