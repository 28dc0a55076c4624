forced code 0 to 16 into 12 kohm, then full code into 1.2 V
.include blocks/dilas_top.spice

vin VIN 0 {vdd}
xdut VIN 0 VOUT VREF CLK RST_N FORCE_EN FORCE_CODE0 FORCE_CODE1 FORCE_CODE2 FORCE_CODE3
+ FORCE_CODE4 CMP_OUT dilas_top

* reference
vref vref_source 0 1.2
rref vref_source VREF 10k

* test pins
* reset is held asserted so that every register flop has a defined dc state
vforce force_source 0 {vdd}
rforce force_source FORCE_EN 1k
vrst rst_source 0 0
rrst rst_source RST_N 1k
vcode0 code_source0 0 0
vcode1 code_source1 0 0
vcode2 code_source2 0 0
vcode3 code_source3 0 0
vcode4 code_source4 0 0
rcode0 code_source0 FORCE_CODE0 1k
rcode1 code_source1 FORCE_CODE1 1k
rcode2 code_source2 FORCE_CODE2 1k
rcode3 code_source3 FORCE_CODE3 1k
rcode4 code_source4 FORCE_CODE4 1k

* clock held high by its driver
vclk_supply clk_supply 0 {vdd}
vclk_in clk_in 0 0
xclk clk_in 0 0 clk_supply clk_supply CLK sky130_fd_sc_hd__inv_1

* tester pin on the comparator output
ccmp CMP_OUT 0 1p

* load
* rhold is left open while the code steps and closed onto vhold for the full-code current
rload VOUT 0 12k
rhold VOUT hold 1e12
vhold hold 0 1.2

.control
set num_threads=1

* every op makes a new plot and hides the vectors of the last, so results are carried in variables
op
let high = v(VIN)
set high = "$&high"

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let rest = $code
  foreach bit 0 1 2 3 4
    let level = $high * (rest - 2 * floor(rest / 2))
    alter vcode$bit dc = $&level
    let rest = floor(rest / 2)
  end
  op
  let vout_now = v(VOUT)
  echo "vout_code$code = $&vout_now"
end

alter rload 1e12
alter rhold 1m
op
let full_code_ua = i(vhold) * 1e6
echo "full_code_ua = $&full_code_ua"
.endc
.end
