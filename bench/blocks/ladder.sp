ladder figures: differential capacitance of each device group and the gm cell's scaling, at the tt lock current

vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
vt vtune 0 0.887
xbias ibias vbf vbpf vcm vbcn vpre 0 vdd 0 bias
xtune vtune vbf vbpf ibias vtg vbp vbpc vbcp vdd 0 tune

* Each node pair is driven with 1 V differential about a buffered copy of vcm, and every other
* node is held, so the imaginary part of the source current gives the node's capacitance. The
* held nodes sit on a separate copy of vcm, because vcm itself cannot carry the gm cells' currents.
ecm cm 0 vcm 0 1
ecm2 hold 0 vcm 0 1

* UNIT NODE: GM OUTPUT AND LOAD, K 1
va1 a1p cm dc 0 ac 0.5
va2 a1n cm dc 0 ac -0.5
xga hold hold a1p a1n vbf vtg vbcn 0 gm k=1
xla a1p a1n a1p a1n vcm vbp vbpc vbpf ibias vdd 0 load k=1

* THE SAME AT K 3
vb1 b1p cm dc 0 ac 0.5
vb2 b1n cm dc 0 ac -0.5
xgb hold hold b1p b1n vbf vtg vbcn 0 gm k=3
xlb b1p b1n b1p b1n vcm vbp vbpc vbpf ibias vdd 0 load k=3

* GM INPUT, OUTPUTS HELD
vc1 c1p cm dc 0 ac 0.5
vc2 c1n cm dc 0 ac -0.5
xgc c1p c1n hold hold vbf vtg vbcn 0 gm k=1

* REGULATOR ON A VCO NODE, ITS TAIL NEAR THE LOCKED VALUE
vgx gx 0 0.65
vd1 d1p cm dc 0 ac 0.5
vd2 d1n cm dc 0 ac -0.5
xgd hold hold d1p d1n vbf vtg vbcn 0 gm k=1
xld d1p d1n d1p d1n vcm vbp vbpc vbpf ibias vdd 0 load k=1.6
xrd d1p d1n vbf vtg vbcn gx 0 gnl
ve1 e1p cm dc 0 ac 0.5
ve2 e1n cm dc 0 ac -0.5
xge hold hold e1p e1n vbf vtg vbcn 0 gm k=1
xle e1p e1n e1p e1n vcm vbp vbpc vbpf ibias vdd 0 load k=1.6

* SLICER INPUT
vf1 f1p cm dc 0 ac 0.5
vf2 f1n cm dc 0 ac -0.5
xsf f1p f1n ibias clk vdd 0 slicer

* AMPLITUDE SENSE, ENABLED
vg1 g1p cm dc 0 ac 0.5
vg2 g1n cm dc 0 ac -0.5
xag g1p g1n vdd vcm ibias vbpf gxg vdd 0 agc

* GM PER UNIT OF K, OUTPUTS HELD AT THE NODES' COMMON MODE
* The degeneration device is narrow, so a cell's Gm does not scale exactly with k.
vs1 s1p cm dc -0.03 ac 0.5
vs2 s1n cm dc -0.03 ac -0.5
xsa s1p s1n sap san vbf vtg vbcn 0 gm k=0.8
xsb s1p s1n sbp sbn vbf vtg vbcn 0 gm k=1
xsc s1p s1n scp scn vbf vtg vbcn 0 gm k=1.25
vsap sap 0 dc 1.03
vsan san 0 dc 1.03
vsbp sbp 0 dc 1.03
vsbn sbn 0 dc 1.03
vscp scp 0 dc 1.03
vscn scn 0 dc 1.03

* MIM UNITS, 10 AND 20 UM SQUARE
vh1 h1p 0 dc 1 ac 0.5
vh2 h1n 0 dc 1 ac -0.5
xch h1p h1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vi1 i1p 0 dc 1 ac 0.5
vi2 i1n 0 dc 1 ac -0.5
xci i1p i1n sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.control
ac lin 1 10meg 10meg
let omega = 2 * pi * 10e6
let unit_k1_ff = -imag(i(va1)) / omega * 1e15
let unit_k3_ff = -imag(i(vb1)) / omega * 1e15
let gm_input_ff = -imag(i(vc1)) / omega * 1e15
let regulator_ff = (imag(i(ve1)) - imag(i(vd1))) / omega * 1e15
let vco_node_a_ff = -imag(i(ve1)) / omega * 1e15
let slicer_ff = -imag(i(vf1)) / omega * 1e15
let amplitude_sense_ff = -imag(i(vg1)) / omega * 1e15
let mim10_ff = -imag(i(vh1)) / omega * 1e15
let mim20_ff = -imag(i(vi1)) / omega * 1e15
echo "unit_k1_ff = $&unit_k1_ff"
echo "unit_k3_ff = $&unit_k3_ff"
echo "gm_input_ff = $&gm_input_ff"
echo "regulator_ff = $&regulator_ff"
echo "vco_node_a_ff = $&vco_node_a_ff"
echo "slicer_ff = $&slicer_ff"
echo "amplitude_sense_ff = $&amplitude_sense_ff"
echo "mim10_ff = $&mim10_ff"
echo "mim20_ff = $&mim20_ff"
ac lin 1 100k 100k
let gm_k08_us = abs(i(vsap)) / 0.8 * 1e6
let gm_k1_us = abs(i(vsbp)) * 1e6
let gm_k125_us = abs(i(vscp)) / 1.25 * 1e6
let gm_slope = (gm_k125_us - gm_k08_us) / 0.45 / gm_k1_us
echo "gm_k08_us = $&gm_k08_us"
echo "gm_k1_us = $&gm_k1_us"
echo "gm_k125_us = $&gm_k125_us"
echo "gm_slope = $&gm_slope"
.endc
.end
