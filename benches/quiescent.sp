DILAS input current with no load
.include blocks/dilas_top.spice
.include benches/harness.spice
.param t_from=2u t_to=6u

.ic v(vout)=1.2
.save v(vout) i(vin)
* the fixture's solver guards
.tran 1n {t_to} 0 {max_step}

.meas tran iin avg i(vin) from={t_from} to={t_to}
.meas tran iin_ua param='-iin*1e6'
.meas tran vout_end find v(vout) at={t_to-5n}
.end
