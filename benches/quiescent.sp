DILAS input current with no load
.include blocks/dilas_top.spice
.include benches/harness.spice
.param t_from=2u t_to=6u

* VOUT starts 50 mV above VREF, so that the first pair of samples after reset ends the soft start
* and the current is that of the normal mode, with the soft start's divider no longer clocked
.ic v(vout)=1.25
.save v(vout) v(xdut.xctrl.starting) i(vin)
* the fixture's solver guards
.tran 1n {t_to} 0 {max_step}

.meas tran iin avg i(vin) from={t_from} to={t_to}
.meas tran iin_ua param='-iin*1e6'
.meas tran vout_end find v(vout) at={t_to-5n}
.meas tran start_end_s when v(xdut.xctrl.starting)={vdd/2} fall=1
.meas tran start_end_us param='start_end_s*1e6'
.end
