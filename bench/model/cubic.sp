model block run: the unit gm's large-signal characteristic over the tuning window

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLY, BIAS AND TUNING
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
vt vtune 0 dc 0.9
xbias ibias vbf vbpf vcm vbcn vpre 0 vdd 0 bias
xtune vtune vbf vbpf ibias vtg vbp vbpc vbcp vdd 0 tune

* HELD NODES AT VCM
* The nodes of the filter sit some 30 mV below vcm, which moves the cubic term little. A copy of a
* replica node's common mode, as in the other block runs, makes every point of the sweep converge
* by gmin stepping and costs 25 s.
ehold hold 0 vcm 0 1

* DIFFERENTIAL INPUT, OUTPUTS HELD
vd vd 0 dc 0
ejp jp hold vd 0 0.5
ejn jn hold vd 0 -0.5
xgj jp jn j2p j2n vbf vtg vbcn 0 gm k=1
vjp j2p hold dc 0
vjn j2n hold dc 0

.control
dc vd -0.2 0.2 0.01 vt $VTUNE_SWEEP
let idiff = (i(vjp) - i(vjn)) / 2
set wr_singlescale
set wr_vecnames
wrdata cubic.txt idiff
.endc
.end
