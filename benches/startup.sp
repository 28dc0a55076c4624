DILAS power-up from 0 V
.include blocks/dilas_top.spice
.include benches/harness.spice
.param iload=100u
.param vin_start=0 vin_rise=10u rst_release=9u t_to=30u
* the solver guards from the clock period that holds the reset release
.param guard_start={floor(rst_release/200n)*200n}

bload vout 0 i={iload}*min(max(v(vout), 0)/0.2, 1)

.save v(vout)
* the fixture's solver guards
.tran 1n {t_to} 0 {max_step}
.meas tran release_s param='rst_release'

.control
run
wrdata vout.txt v(vout)
* run statistics, which the fixture's acct option does not print beside a control section
rusage all
.endc
.end
