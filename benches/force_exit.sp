DILAS leaving test mode at 100 uA
.include blocks/dilas_top.spice
.include benches/harness.spice
.param iload=100u
.param force_level={vdd} code_level={vdd} force_from=8u force_to=10u t_to=20u

* full code forced for 2 us out of a settled loop, then the loop resumes
* VOUT starts 50 mV above VREF with no load, so that the soft start ends at the first pair of
* samples after reset, and the load ramps in from 1 us with the register in its normal mode
bload vout 0 i={iload}*min(max((time-1u)/4u, 0), 1)*min(max(v(vout), 0)/0.2, 1)

.ic v(vout)=1.25
.save v(vout) v(cmp_out)
* the fixture's solver guards
.tran 1n {t_to} 0 {max_step}

.meas tran vout_before avg v(vout) from=6u to={force_from}
.meas tran vout_forced max v(vout) from={force_from} to={force_to}
.meas tran vout_exit_low min v(vout) from={force_to} to={t_to}
.meas tran vout_after avg v(vout) from={t_to-5u} to={t_to}
.meas tran cmp_out_high max v(cmp_out) from={force_from} to={force_to}
.meas tran cmp_out_low max v(cmp_out) from={force_to+50n} to={t_to}
.end
