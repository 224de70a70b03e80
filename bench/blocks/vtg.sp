vtg: capacitance of the tuning line with both channels, the master VCO and the tuning replicas

* SUPPLY, BIAS AND TUNING NEAR THE TT LOCK POINT
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
ven en 0 dc {vdd}
vt vtune 0 dc 0.92
xbias ibias vbf vbpf vcm vbcn vpre 0 vdd 0 bias
xtune vtune vbf vbpf ibias vtg vbp vbpc vbcp vdd 0 tune

* BOTH CHANNELS, INPUTS AT VCM
xcore vcm vcm n1ip n1in n2ip n2in vcm vcm n1qp n1qn n2qp n2qn en vcop vcon vgx vcm vbf vtg vbcn vbp vbpc vbpf
+ ibias vdd 0 core
xleapi n1ip n1in n2ip n2in outip outin vcm vbf vtg vbcn vbp vbpc vbpf ibias vdd 0 leapfrog
xleapq n1qp n1qn n2qp n2qn outqp outqn vcm vbf vtg vbcn vbp vbpc vbpf ibias vdd 0 leapfrog
xslicer vcop vcon ibias clk vdd 0 slicer
cclk clk 0 10f

* TEST CURRENT INTO VTG, AND A 10 UM MIM UNIT FOR THE KIT'S CAPACITANCE
itest 0 vtg dc 0 ac 1
vh1 h1 0 dc 1 ac 1
xch h1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vi1 i1 0 dc 1 ac 1
xci i1 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.control
* The VCO's nodes are held at its operating point, so the line sees each gate in its own bias.
op
let diode_us = 1e6 * @m.xtune.xm5.msky130_fd_pr__nfet_01v8[gm]
let diode_ua = 1e6 * @m.xtune.xm5.msky130_fd_pr__nfet_01v8[id]
echo "diode_us = $&diode_us"
echo "diode_ua = $&diode_ua"
ac lin 1 100k 100k
let omega = 2 * pi * 100e3
let y = 1 / v(vtg)
let vtg_pf = imag(y) / omega * 1e12
let g_us = real(y) * 1e6
let mim10_ff = -imag(i(vh1)) / omega * 1e15
let mim20_ff = -imag(i(vi1)) / omega * 1e15
let pole_mhz = g_us / vtg_pf / (2 * pi)
echo "vtg_pf = $&vtg_pf"
echo "vtg_g_us = $&g_us"
echo "vtg_pole_mhz = $&pole_mhz"
echo "mim10_ff = $&mim10_ff"
echo "mim20_ff = $&mim20_ff"
.endc
.end
