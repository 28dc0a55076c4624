DILAS loop at a steady load
.include blocks/dilas_top.spice
.include benches/harness.spice
.param iload=100u
.param t_from=4u t_to=8u
.param vout_start=1.2 load_rise=4u

* load ramps in, and falls away below 0.2 V
bload vout 0 i={iload}*min(time/{load_rise}, 1)*min(max(v(vout), 0)/0.2, 1)

.ic v(vout)={vout_start}
.save v(vout) v(clk) v(xdut.gate_n0) v(xdut.gate_n1) v(xdut.gate_n2) v(xdut.gate_n3) v(xdut.gate_n4) v(xdut.gate_n5) v(xdut.gate_n6) v(xdut.gate_n7) v(xdut.gate_n8) v(xdut.gate_n9) v(xdut.gate_n10) v(xdut.gate_n11) v(xdut.gate_n12) v(xdut.gate_n13) v(xdut.gate_n14) v(xdut.gate_n15)
* the fixture's solver guards; a flop that still flips shows as a gate change with no clock
* edge, which the post script counts in the rows unclocked_steps and unclocked_steps_recovery
.tran 1n {t_to} 0 {max_step}

.meas tran vout_mean avg v(vout) from={t_from} to={t_to}
.meas tran vout_pp pp v(vout) from={t_from} to={t_to}
.meas tran ripple_pp_mv param='vout_pp*1000'
.meas tran vout_low min v(vout) from={t_from} to={t_to}
.meas tran vout_high max v(vout) from={t_from} to={t_to}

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
