model: both channels' response and the I channel's noise on transistors at the VCO's 10 MHz point

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLY, BIAS AND TUNING, EN LOW
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
ven en 0 dc 0
vt vtx 0 dc $VTUNE_LOCK
rt vtx vtune 1k
xbias ibias vbf vbpf vcm vbcn vpre 0 vdd 0 bias
xtune vtune vbf vbpf ibias vtg vbp vbpc vbcp vdd 0 tune

* MIXER-LIKE SOURCES, BOTH CHANNELS AND THEIR VGA INPUTS
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
rsp sp inip 1k
rsn sn inin 1k
csp inip 0 1p
csn inin 0 1p
vqp qp vcm dc 0 ac 0.5
vqn qn vcm dc 0 ac -0.5
rqp qp inqp 1k
rqn qn inqn 1k
cqp inqp 0 1p
cqn inqn 0 1p
xcore inip inin n1ip n1in n2ip n2in inqp inqn n1qp n1qn n2qp n2qn en vcop vcon vgx vcm vbf vtg vbcn vbp vbpc vbpf
+ ibias vdd 0 core
xleapi n1ip n1in n2ip n2in outip outin vcm vbf vtg vbcn vbp vbpc vbpf ibias vdd 0 leapfrog
xleapq n1qp n1qn n2qp n2qn outqp outqn vcm vbf vtg vbcn vbp vbpc vbpf ibias vdd 0 leapfrog
cvip outip 0 0.5p
cvin outin 0 0.5p
cvqp outqp 0 0.5p
cvqn outqn 0 0.5p
xslicer vcop vcon ibias clk vdd 0 slicer
cclk clk 0 10f

.control
op
ac dec 200 500k 40meg
let out_db = db(v(outip) - v(outin))
let outq_db = db(v(outqp) - v(outqn))
set wr_singlescale
set wr_vecnames
wrdata filter_ac.txt out_db outq_db

* the spectrum is the plot before the integrated one
noise v(outip,outin) vsp dec 20 100k 10meg
setplot previous
let density = onoise_spectrum
wrdata filter_noise.txt density
.endc
.end
