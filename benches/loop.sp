DILAS loop at a steady load
.include blocks/dilas_top.spice
.include benches/harness.spice
.param iload=100u
.param t_from=6u t_to=16u
.param vout_start=1.2 load_rise=4u

* load ramps in, and falls away below 0.2 V
bload vout 0 i={iload}*min(time/{load_rise}, 1)*min(max(v(vout), 0)/0.2, 1)

.ic v(vout)={vout_start}
.save v(vout)
.tran 1n {t_to} 0 20n

.meas tran vout_mean avg v(vout) from={t_from} to={t_to}
.meas tran vout_pp pp v(vout) from={t_from} to={t_to}
.meas tran ripple_pp_mv param='vout_pp*1000'
.end
