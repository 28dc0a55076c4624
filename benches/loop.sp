DILAS loop at a steady load
.include blocks/dilas_top.spice
.include benches/harness.spice
.param iload=100u
* Reset releases the register into the soft start. VOUT starts 50 mV above VREF with no load, so the
* first pair of samples agrees on down and ends the soft start (the row soft_start_end holds it
* within 1 us), and the load ramps in from load_start with the register in its normal mode.
* The window starts at 5 us, where the ramp ends, at both supply ends, as the register climbs one
* unit a clock and keeps up with the ramp. On the extracted core at ss_hot, 1.62 V, 200 uA the window
* from 5 us reads 1.1997 V and 26.9 mV against 1.1999 V and 26.9 mV from 10 to 18 us, and at ss_cold,
* 1.62 V, 100 uA 1.2001 V and 29.2 mV against 1.1997 V and 29.1 mV (signoff sim runs of 2026-12-26,
* doc/records.rst).
.param vout_start=1.25 load_start=1u load_rise=4u
.param t_from=5u
.param t_to='t_from + 4u'

* load ramps in, and falls away below 0.2 V
bload vout 0 i={iload}*min(max((time-{load_start})/{load_rise}, 0), 1)*min(max(v(vout), 0)/0.2, 1)

.ic v(vout)={vout_start}
.save v(vout) v(xdut.xctrl.starting) v(clk) v(xdut.gate_n0) v(xdut.gate_n1) v(xdut.gate_n2) v(xdut.gate_n3) v(xdut.gate_n4) v(xdut.gate_n5) v(xdut.gate_n6) v(xdut.gate_n7) v(xdut.gate_n8) v(xdut.gate_n9) v(xdut.gate_n10) v(xdut.gate_n11) v(xdut.gate_n12) v(xdut.gate_n13) v(xdut.gate_n14) v(xdut.gate_n15)
* the fixture's solver guards; a flop that still flips shows as a gate change with no clock
* edge, which the post script counts in the rows unclocked_steps and unclocked_steps_recovery
.tran 1n {t_to} 0 {max_step}

.meas tran vout_mean avg v(vout) from={t_from} to={t_to}
.meas tran vout_pp pp v(vout) from={t_from} to={t_to}
.meas tran ripple_pp_mv param='vout_pp*1000'
.meas tran vout_low min v(vout) from={t_from} to={t_to}
.meas tran vout_high max v(vout) from={t_from} to={t_to}
* the soft start's end, when the controller's STARTING flop falls; the rows that hold it before
* load_start show that the window sees the register's normal mode
.meas tran start_end_s when v(xdut.xctrl.starting)={vdd/2} fall=1
.meas tran start_end_us param='start_end_s*1e6'

* the clock and the array gates, for the count of register steps that no clock edge caused;
* quit, as batch mode otherwise ran the transient a second time after this section, and print
* the run statistics here, as the fixture's acct option is lost with quit
.control
run
wrdata vout.txt v(vout)
wrdata code.txt v(clk) v(xdut.gate_n0) v(xdut.gate_n1) v(xdut.gate_n2) v(xdut.gate_n3) v(xdut.gate_n4) v(xdut.gate_n5) v(xdut.gate_n6) v(xdut.gate_n7) v(xdut.gate_n8) v(xdut.gate_n9) v(xdut.gate_n10) v(xdut.gate_n11) v(xdut.gate_n12) v(xdut.gate_n13) v(xdut.gate_n14) v(xdut.gate_n15)
rusage all
quit
.endc
.end
