* regulator in its test fixture
.param vin_start={vdd} vin_rise=10n rst_release=300n
.param force_level=0 force_from=1 force_to=2 code_level=0

* input supply, and the bench's clock driver on a supply of its own
vin vin 0 pwl(0 {vin_start} {vin_rise} {vdd})
vclkdd clkdd 0 pwl(0 {vin_start} {vin_rise} {vdd})
vclk clk_drive 0 pulse({vdd} 0 100n 1n 1n 99n 200n)
rclk clk_drive clk_in 1k
xclkbuf clk_in 0 0 clkdd clkdd clk sky130_fd_sc_hd__inv_2

* solver guards
* The controller's flops ring under the plain trapezoidal rule and can flip between clock edges,
* even as the kit's extracted layout, so the rule is damped and every deck steps at most max_step.
* At ff_cold a flop flipped with xmu=0.5, and with 10 ns steps and breakpoints every 0.4 ns.
* Even so, with the schematic core a sample flop flipped in one 3 ns step across a comparator
* edge at ff_cold, 10 uA and 1.98 V, so the loop bench counts stray gate changes at every point.
.option xmu=0.4
.param max_step=5n

* Without breakpoints ngspice stepped across clock edges, and at ff_cold and 1.98 V the loop fell into
* a limit cycle of about 96 mV, so these unconnected sources put breakpoints every 0.2 ns through
* both clock edges at the controller's flops. Breakpoints every 0.4 ns, or at the rising edge alone,
* let array gates switch between clock edges at ff_cold and 1.98 V.
* The routed controller has no clock buffer, so its flops switch with the CLK pin, whose rising
* edge runs (10 to 90 %) from 100.59 ns at ff_cold, 1.98 V to 101.16 ns at ss_cold, 1.62 V. A clock
* gate in front of a register delays its flops' edge by 0.42 ns at ff_cold, 0.52 ns at tt and
* 0.81 ns at ss_cold, to 102.78 ns at the 90 % point, so the breakpoints run from 100.4 to 103.0 ns
* of each period.
* A deck that holds reset for many clocks may start the breakpoints later with guard_start, a whole
* number of clock periods, as no array gate can move while reset is held.
.param guard_start=0
vguard0 guard0 0 pulse(0 1 {guard_start+100.4n} 0.2n 0.2n 99.8n 200n)
vguard1 guard1 0 pulse(0 1 {guard_start+100.8n} 0.2n 0.2n 99.8n 200n)
vguard2 guard2 0 pulse(0 1 {guard_start+101.2n} 0.2n 0.2n 99.8n 200n)
vguard3 guard3 0 pulse(0 1 {guard_start+101.6n} 0.2n 0.2n 99.8n 200n)
vguard4 guard4 0 pulse(0 1 {guard_start+102.0n} 0.2n 0.2n 99.8n 200n)
vguard5 guard5 0 pulse(0 1 {guard_start+102.4n} 0.2n 0.2n 99.8n 200n)
vguard6 guard6 0 pulse(0 1 {guard_start+102.8n} 0.2n 0.2n 99.8n 200n)
rguard0 guard0 0 1meg
rguard1 guard1 0 1meg
rguard2 guard2 0 1meg
rguard3 guard3 0 1meg
rguard4 guard4 0 1meg
rguard5 guard5 0 1meg
rguard6 guard6 0 1meg

* run statistics in the log
.option acct

* KLU gave the same figures as the default sparse solver at the points P2 to P4 of the solver
* records, and at P1 a mean 0.012 mV and a ripple 0.30 mV apart, with the same steps, in 25 to 32 %
* less analysis time (doc/records.rst). Every deck that includes this fixture is a transient one;
* KLU breaks .noise.
.option klu

* reference through 10 kohm
vref vref_drive 0 1.2
rref vref_drive vref 10k

* test pins held through 1 kohm
vrst rst_drive 0 pwl(0 0 {rst_release} 0 {rst_release+5n} {vdd})
rrst rst_drive rst_n 1k
vforce force_drive 0 pwl(0 0 {force_from} 0 {force_from+5n} {force_level} {force_to} {force_level} {force_to+5n} 0)
rforce force_drive force_en 1k
vcode code_drive 0 {code_level}
rcode0 0 code0 1k
rcode1 0 code1 1k
rcode2 0 code2 1k
rcode3 0 code3 1k
rcode4 code_drive code4 1k
ccmp cmp_out 0 1p

xdut vin 0 vout vref clk rst_n force_en code0 code1 code2 code3 code4 cmp_out dilas_top
