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
xbias ibias vbf vbpf vcm vbcn vpre 0 vdd 0 bias
xtune vtune vbf vbpf ibias vtg vbp vbpc vbcp vdd 0 tune

* CORE WITH ITS VCO, BOTH INTEGRATORS 1 QUIET AND LOADED BY THE NEXT STAGE
rip vcm inip 1k
rin vcm inin 1k
cip inip 0 1p
cin inin 0 1p
rqp vcm inqp 1k
rqn vcm inqn 1k
cqp inqp 0 1p
cqn inqn 0 1p
xcore inip inin n1ip n1in n2ip n2in inqp inqn n1qp n1qn n2qp n2qn en vcop vcon vgx vcm vbf vtg vbcn vbp vbpc vbpf
+ ibias vdd 0 core
xg12i n1ip n1in n2ip n2in vbf vtg vbcn 0 gm k=1.068
xl2i n2ip n2in n2ip n2in vcm vbp vbpc vbpf ibias vdd 0 load k=1.875
xg12q n1qp n1qn n2qp n2qn vbf vtg vbcn 0 gm k=1.068
xl2q n2qp n2qn n2qp n2qn vcm vbp vbpc vbpf ibias vdd 0 load k=1.875

* SLICER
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
