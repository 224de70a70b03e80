model block runs: unit gm, unit load, VCO node groups and MIM units over the tuning window

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLY, BIAS AND TUNING
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
vt vtune 0 dc 0.9
xbias ibias vbf vbpf vcm vbcn vpre 0 vdd 0 bias
xtune vtune vbf vbpf ibias vtg vbp vbpc vbcp vdd 0 tune

* HELD NODES AT THE COMMON MODE OF A QUIET UNIT NODE
* The CMFB leaves the nodes some 30 mV below vcm, so inputs and outputs are held at a copy of a
* replica node's common mode. It carries no signal, and its noise reaches the held nodes only in
* common mode.
xgr hold hold r1p r1n vbf vtg vbcn 0 gm k=1
xlr r1p r1n r1p r1n vcm vbp vbpc vbpf ibias vdd 0 load k=1
ehold hold 0 poly(2) r1p 0 r1n 0 0 0.5 0.5

* UNIT NODE: GM OUTPUT AND LOAD, K 1
* Driven by a differential current, so its common mode stays where the CMFB puts it.
xga hold hold a1p a1n vbf vtg vbcn 0 gm k=1
xla a1p a1n a1p a1n vcm vbp vbpc vbpf ibias vdd 0 load k=1
ia a1n a1p dc 0 ac 1

* GM OUTPUT ALONE
vb1 b1p hold dc 0 ac 0.5
vb2 b1n hold dc 0 ac -0.5
xgb hold hold b1p b1n vbf vtg vbcn 0 gm k=1

* GM INPUT AND TRANSCONDUCTANCE, OUTPUTS HELD
vc1 c1p hold dc 0 ac 0.5
vc2 c1n hold dc 0 ac -0.5
xgc c1p c1n c2p c2n vbf vtg vbcn 0 gm k=1
vcp c2p hold dc 0
vcn c2n hold dc 0

* GM AT SIZES 0.8 AND 1.25, OUTPUTS HELD
* A cell's Gm grows faster than k, and not in a straight line: at tt the cells of the filter lie 0.5%
* below the line through these two sizes.
vu1 u1p hold dc 0 ac 0.5
vu2 u1n hold dc 0 ac -0.5
xgs u1p u1n s1p s1n vbf vtg vbcn 0 gm k=0.8
vsp s1p hold dc 0
vsn s1n hold dc 0
xgt u1p u1n t1p t1n vbf vtg vbcn 0 gm k=1.25
vtp t1p hold dc 0
vtn t1n hold dc 0

* VCO NODE A WITHOUT AND WITH ITS REGULATOR, TAIL NEAR THE LOCKED VALUE
* Voltage-driven, because the regulator's negative conductance would let a current-driven node latch.
vgx gx 0 0.65
vd1 d1p hold dc 0 ac 0.5
vd2 d1n hold dc 0 ac -0.5
xgd hold hold d1p d1n vbf vtg vbcn 0 gm k=1
xld d1p d1n d1p d1n vcm vbp vbpc vbpf ibias vdd 0 load k=1.6
ve1 e1p hold dc 0 ac 0.5
ve2 e1n hold dc 0 ac -0.5
xge hold hold e1p e1n vbf vtg vbcn 0 gm k=1
xle e1p e1n e1p e1n vcm vbp vbpc vbpf ibias vdd 0 load k=1.6
xre e1p e1n vbf vtg vbcn gx 0 gnl

* SLICER AND AMPLITUDE SENSE INPUTS
vf1 f1p hold dc 0 ac 0.5
vf2 f1n hold dc 0 ac -0.5
xsf f1p f1n ibias clk vdd 0 slicer
vg1 g1p hold dc 0 ac 0.5
vg2 g1n hold dc 0 ac -0.5
xag g1p g1n vdd vcm ibias vbpf gxg vdd 0 agc

* MIM UNITS, 10 AND 20 UM SQUARE
vh1 h1p 0 dc 1 ac 0.5
vh2 h1n 0 dc 1 ac -0.5
xch h1p h1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vi1 i1p 0 dc 1 ac 0.5
vi2 i1n 0 dc 1 ac -0.5
xci i1p i1n sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* NOISE CURRENTS INTO HELD OUTPUTS
* Each current is turned into a voltage by noiseless current-controlled sources (1 V per A).
xgn hold hold k2p k2n vbf vtg vbcn 0 gm k=1
vkp k2p hold dc 0
vkn k2n hold dc 0
hk1 kx 0 vkp 1
hk2 ko kx vkn -1
xln l2p l2n l2p l2n vcm vbp vbpc vbpf ibias vdd 0 load k=1
vlp l2p hold dc 0
vln l2n hold dc 0
hl1 lx 0 vlp 1
hl2 lo lx vln -1

.control
set noaskquit
let omega = 2 * pi * 10e6
foreach tune $VTUNE_GRID
  alter vt dc = $tune
  op
  let hold_v = v(hold)
  let tail_ua = 1e6 * (@m.xgc.xm7.msky130_fd_pr__nfet_01v8[id] + @m.xgc.xm9.msky130_fd_pr__nfet_01v8[id])
  echo "bias $tune $&hold_v $&tail_ua"

  ac lin 1 100k 100k
  let y_node = 1 / (v(a1p) - v(a1n))
  let g_node = real(y_node) * 1e6
  let g_gm_out = real(-i(vb1)) * 1e6
  let gm_us = real(i(vcp) - i(vcn)) / 2 * 1e6
  let gm_k08_us = real(i(vsp) - i(vsn)) / 2 * 1e6
  let gm_k125_us = real(i(vtp) - i(vtn)) / 2 * 1e6
  echo "low $tune $&gm_us $&g_node $&g_gm_out $&gm_k08_us $&gm_k125_us"

  ac lin 1 10meg 10meg
  let y_node = 1 / (v(a1p) - v(a1n))
  let gm = (i(vcp) - i(vcn)) / 2
  let gm_re_us = real(gm) * 1e6
  let gm_im_us = imag(gm) * 1e6
  let c_node = imag(y_node) / omega * 1e15
  let c_gm_out = -imag(i(vb1)) / omega * 1e15
  let c_gm_in = -imag(i(vc1)) / omega * 1e15
  let c_regulator = (imag(i(vd1)) - imag(i(ve1))) / omega * 1e15
  let c_slicer = -imag(i(vf1)) / omega * 1e15
  let c_sense = -imag(i(vg1)) / omega * 1e15
  let c_mim10 = -imag(i(vh1)) / omega * 1e15
  let c_mim20 = -imag(i(vi1)) / omega * 1e15
  echo "high $tune $&gm_re_us $&gm_im_us $&c_node $&c_gm_out $&c_gm_in $&c_regulator $&c_slicer $&c_sense $&c_mim10 $&c_mim20"

  * the spectrum is the plot before the integrated one
  noise v(ko) vc1 dec 1 100k 10meg
  setplot previous
  let n0 = onoise_spectrum[0]
  let n1 = onoise_spectrum[1]
  let n2 = onoise_spectrum[2]
  echo "gm_noise $tune $&n0 $&n1 $&n2"
  noise v(lo) vc1 dec 1 100k 10meg
  setplot previous
  let n0 = onoise_spectrum[0]
  let n1 = onoise_spectrum[1]
  let n2 = onoise_spectrum[2]
  echo "load_noise $tune $&n0 $&n1 $&n2"
end
.endc
.end
