model: the master VCO's frequency on transistors at three steps of vtune around the model's 10 MHz point

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLY, BIAS, TUNING AND ENABLE
* The amplitude loop settles some 2 us after en. Until then the VCO runs up to 3% slow, so the first
* step is read from 2 us on. A later step settles within 0.35 us.
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
ven enx 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren enx en 100
vt vtx 0 pwl(0 $VTUNE_1 2.6u $VTUNE_1 2.65u $VTUNE_2 3.6u $VTUNE_2 3.65u $VTUNE_3 4.6u $VTUNE_3)
rt vtx vtune 1k
xbias ibias vbf vbpf vcm vbcn vpre vdd 0 bias
xtune vtune vbf vbpf ibias vtg vbp vbpc vbcp vdd 0 tune

* CORE WITH ITS VCO, INTEGRATOR 1 QUIET AND LOADED BY THE NEXT STAGE
rsp vcm inp 1k
rsn vcm inn 1k
csp inp 0 1p
csn inn 0 1p
xcore inp inn n1p n1n n2p n2n en vcop vcon vcm vbf vtg vbcn vgx vbp vbpc vbpf ibias vdd 0 core
xg12 n1p n1n n2p n2n vbf vtg vbcn 0 gm k=1.062
xl2 n2p n2n n2p n2n vcm vbp vbpc vbpf ibias vdd 0 load k=1.884

* AMPLITUDE LOOP AND SLICER
xagc vcop vcon en vcm ibias vbpf vgx vdd 0 agc
xslicer vcop vcon ibias clk vdd 0 slicer
cclk clk 0 10f

.control
save v(vcop) v(vcon)
tran 2n 4.6u 0 2n
let vco = v(vcop) - v(vcon)
set wr_singlescale
set wr_vecnames
wrdata search.txt vco
.endc
.end
