* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
ven enx 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren enx en 100
vt vtx 0 dc {vtune}
rt vtx vtune 1k

* MASTER VCO WITH ITS BIAS, CONVERTER, AMPLITUDE LOOP AND SLICER
xbias ibias vbf vbpf vcm vbcn vpre 0 vdd 0 bias
xtune vtune vbf vbpf ibias vtg vbp vbpc vbcp vdd 0 tune
xvco en vcop vcon vcm vbf vtg vbcn vgx vbp vbpc vbpf ibias vdd 0 vco
xagc vcop vcon en vcm ibias vbpf vgx vdd 0 agc
xslicer vcop vcon ibias clk vdd 0 slicer
cclk clk 0 10f
