ESTAL common-mode loops of the largest filter node and the VCO node, broken at the sense inputs

vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias vbf vbpf vcm vbcn vpre vdd 0 bias
xtune vpre vbf vbpf vtg vbp vbpc vdd 0 tune

* NODE 1: INPUT, TERMINATION AND FEEDBACK GM INTO ONE LOAD
xgin vcm vcm n1p n1n vbf vtg vbcn 0 gm k=1.006
xgt1 n1p n1n n1n n1p vbf vtg vbcn 0 gm k=1
xg21 vcm vcm n1n n1p vbf vtg vbcn 0 gm k=0.935
xl1 n1p n1n s1p s1n vcm vbp vbpc vbpf ibias vdd 0 load k=2.941
xc1a n1p n1n sky130_fd_pr__cap_mim_m3_1 w=13.73 l=13.73
xc1b n1n n1p sky130_fd_pr__cap_mim_m3_1 w=13.73 l=13.73
xg12 n1p n1n m2p m2n vbf vtg vbcn 0 gm k=1.07
xlm m2p m2n m2p m2n vcm vbp vbpc vbpf ibias vdd 0 load k=1.07

* VCO NODE: GM, REGULATOR AND LOAD
xga vcm vcm ap an vbf vtg vbcn 0 gm k=1
xgnl ap an vbf vtg vbcn 0 gnl
xla ap an sap san vcm vbp vbpc vbpf ibias vdd 0 load k=1.4
xca1 ap an sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8
xca2 an ap sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8
xgb ap an bn bp vbf vtg vbcn 0 gm k=1
xlb bp bn bp bn vcm vbp vbpc vbpf ibias vdd 0 load k=1

* LOOP BREAKS: CLOSED AT DC, COMMON-MODE TEST SIGNAL ON THE SENSE INPUTS
l1p n1p s1p 1g
l1n n1n s1n 1g
c1p inj s1p 1
c1n inj s1n 1
lap ap sap 1g
lan an san 1g
cap inj sap 1
can inj san 1
vinj inj 0 dc 0 ac 1

.control
ac dec 50 1k 1g
let loop1 = -(v(n1p) + v(n1n)) / 2
let loopa = -(v(ap) + v(an)) / 2
let mag1 = db(loop1)
let maga = db(loopa)
let ph1 = 180 / pi * cph(loop1)
let pha = 180 / pi * cph(loopa)
meas ac fu_node1 when mag1=0 fall=1
meas ac fu_vco when maga=0 fall=1
meas ac phase_node1 find ph1 when mag1=0 fall=1
meas ac phase_vco find pha when maga=0 fall=1
meas ac dc_gain_node1 find mag1 at=1k
meas ac dc_gain_vco find maga at=1k
let pm_node1 = 180 + phase_node1
let pm_vco = 180 + phase_vco
echo "pm_deg = $&pm_node1"
echo "pm_deg = $&pm_vco"
.endc
.end
