ESTAL VCO frequency at the ends of the tuning window

vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
ven enx 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren enx en 100
vt vtx 0 dc 0.6
rt vtx vtune 20k

* BIAS, CONVERTER, VCO AND SLICER AS IN THE TOP LEVEL
xbias ibias vbf vbpf vcm vbcn vpre vdd 0 bias
xtune vtune vbf vbpf vtg vbp vbpc vdd 0 tune
xvco en vcop vcon vcm vbf vtg vbcn vbp vbpc vbpf ibias vdd 0 vco
xslicer vcop vcon ibias clk vdd 0 slicer
cclk clk 0 10f

.control
save v(clk) v(vcop) v(vcon)
tran 1n 3.5u 0 1n
meas tran amp_high pp v(vcop) from=2.5u to=3.5u
meas tran period_high trig v(clk) val=0.9 rise=8 targ v(clk) val=0.9 rise=18
let f_high = 10 / period_high / 1e6
echo "f_high_mhz = $&f_high"
alter vt dc = 1.3
tran 1n 3.5u 0 1n
meas tran amp_low pp v(vcop) from=2.5u to=3.5u
meas tran period_low trig v(clk) val=0.9 rise=8 targ v(clk) val=0.9 rise=18
let f_low = 10 / period_low / 1e6
echo "f_low_mhz = $&f_low"
.endc
.end
