ESTAL drawn core: VCO held by en low after a kick, then its start-up after enable, with integrator 1 and its neighbours around it

.include $ROOT/cells/bias.spice
.include $ROOT/cells/tune.spice
.include $ROOT/cells/slicer.spice
.include $ROOT/cells/agc.spice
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
xbias ibias vbf vbpf vcm vbcn vpre vdd 0 bias
xtune vpre vbf vbpf ibias vtg vbp vbpc vbcp vdd 0 tune

* DRAWN CORE
xdut inp inn n1p n1n n2p n2n en vcop vcon vcm vbf vtg vbcn vgx vbp vbpc vbpf ibias vdd 0 core

* MIXER-LIKE SOURCE IMPEDANCE, QUIET AT THE COMMON MODE
rsp vcm inp 1k
rsn vcm inn 1k
csp inp 0 1p
csn inn 0 1p

* NEXT STAGE ON NODE 1 (XG12 AND XL2 OF CELLS/LEAPFROG.SPICE), THE SLICER AND THE AMPLITUDE LOOP ON THE VCO
xg12 n1p n1n n2p n2n vbf vtg vbcn 0 gm k=1.062
xl2 n2p n2n n2p n2n vcm vbp vbpc vbpf ibias vdd 0 load k=1.884
xslicer vcop vcon ibias clk vdd 0 slicer
cclk clk 0 10f
xagc vcop vcon en vcm ibias vbpf vgx vdd 0 agc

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
