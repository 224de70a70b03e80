ESTAL drawn core: VCO held by en low after a kick, then its start-up after enable, with both channels' integrator 1 and their neighbours around it

.include $ROOT/cells/bias.spice
.include $ROOT/cells/tune.spice
.include $ROOT/cells/slicer.spice
.include $ROOT/cells/gm.spice
.include $ROOT/cells/load.spice

* SUPPLY, BIAS REFERENCE AND ENABLE
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
ven enx 0 pwl(0 0 550n 0 551n {vdd})
ren enx en 100

* KICK WHILE EN IS LOW
* Complementary ramps at 50 ns drive some 18 uA for 5 ns into each VCO node through 50 fF. A series
* capacitor is used so that the source adds no conductance that would help the shorts.
vkp kpx 0 pwl(0 0 50n 0 55n {vdd})
vkn knx 0 pwl(0 {vdd} 50n {vdd} 55n 0)
rkp kpx kp 1k
rkn knx kn 1k
ckp kp vcop 50f
ckn kn vcon 50f

* BIAS AND TUNING, VTUNE HELD AT THE PRESET VOLTAGE
xbias ibias vbf vbpf vcm vbcn vpre 0 vdd 0 bias
xtune vpre vbf vbpf ibias vtg vbp vbpc vbcp vdd 0 tune

* DRAWN CORE, WITH THE AMPLITUDE LOOP INSIDE
xdut inip inin n1ip n1in n2ip n2in inqp inqn n1qp n1qn n2qp n2qn en vcop vcon vgx vcm vbf vtg vbcn vbp vbpc vbpf ibias vdd 0 core

* MIXER-LIKE SOURCE IMPEDANCE OF EACH CHANNEL, QUIET AT THE COMMON MODE
rsip vcm inip 1k
rsin vcm inin 1k
csip inip 0 1p
csin inin 0 1p
rsqp vcm inqp 1k
rsqn vcm inqn 1k
csqp inqp 0 1p
csqn inqn 0 1p

* NEXT STAGE ON NODE 1 OF EACH CHANNEL (XG12 AND XL2 OF CELLS/LEAPFROG.SPICE), THE SLICER ON THE VCO
xg12i n1ip n1in n2ip n2in vbf vtg vbcn 0 gm k=1.068
xl2i n2ip n2in n2ip n2in vcm vbp vbpc vbpf ibias vdd 0 load k=1.875
xg12q n1qp n1qn n2qp n2qn vbf vtg vbcn 0 gm k=1.068
xl2q n2qp n2qn n2qp n2qn vcm vbp vbpc vbpf ibias vdd 0 load k=1.875
xslicer vcop vcon ibias clk vdd 0 slicer
cclk clk 0 10f

.control
save v(vcop) v(vcon) v(clk)
tran 2n 3.5u 0 2n
let vco = v(vcop) - v(vcon)
let clk = v(clk)
linearize vco clk
set wr_singlescale
set wr_vecnames
wrdata core.txt vco clk
rusage time
.endc
.end
