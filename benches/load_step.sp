DILAS load step from 20 to 60 uA
.include blocks/dilas_top.spice
.include benches/harness.spice
.param i_low=20u i_high=60u load_start=1u load_rise=2u t_step=8u t_to=10u
* the load steps back to i_low at t_back, which by default lies after the end of the run
.param t_back='t_to + 1u'

* VOUT starts 50 mV above VREF with no load, so that the soft start ends at the first pair of
* samples after reset, as in the loop bench; 20 uA then ramps in from load_start, and the step
* with 50 ns edges comes out of the register's normal mode
* The load runs through the 0 V source vload, so that the deck measures the load it applies. ngspice
* writes a brace expression into a B-source's expression as it stands, without parentheses, so
* {i_high-i_low}* made the step source draw i_high from the start (doc/failures.rst); each
* parameter therefore stands in braces of its own.
vload vout vload_n 0
bload vload_n 0 i={i_low}*min(max((time-{load_start})/{load_rise}, 0), 1)*min(max(v(vout), 0)/0.2, 1)
bstep vload_n 0 i=({i_high}-{i_low})*(min(max((time-{t_step})/50n, 0), 1)-min(max((time-{t_back})/50n, 0), 1))*min(max(v(vout), 0)/0.2, 1)

.ic v(vout)=1.25
.save v(vout) i(vload)
* the fixture's solver guards; max_step also resolves the 50 ns load edge, which sets no
* breakpoint
.tran 1n {t_to} 0 {max_step}

.meas tran vout_before avg v(vout) from={t_step-4u} to={t_step}
.meas tran vout_low min v(vout) from={t_step} to={min(t_back, t_to)}
.meas tran undershoot_mv param='(vout_before-vout_low)*1000'
* the load before the step, over the last 1 us before the step back (or the end), and at the end, in uA
.meas tran load_before avg i(vload) from={t_step-4u} to={t_step}
.meas tran load_before_ua param='load_before*1e6'
.meas tran load_high avg i(vload) from={min(t_back, t_to)-1u} to={min(t_back, t_to)}
.meas tran load_high_ua param='load_high*1e6'
.meas tran load_after avg i(vload) from={t_to-1u} to={t_to}
.meas tran load_after_ua param='load_after*1e6'

* the step times for the post script
.meas tran step_s param='t_step'
.meas tran back_s param='t_back'

* the waveform for the datasheet and the post script; quit, as batch mode otherwise runs the transient again
.control
run
wrdata vout.txt v(vout)
rusage all
quit
.endc
.end
