model: the whole filter's response and noise on transistors at the VCO's 10 MHz point

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLY, BIAS AND TUNING, EN LOW
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
ven en 0 dc 0
vt vtx 0 dc $VTUNE_LOCK
rt vtx vtune 1k
xbias ibias vbf vbpf vcm vbcn vpre vdd 0 bias
xtune vtune vbf vbpf ibias vtg vbp vbpc vbcp vdd 0 tune

* MIXER-LIKE SOURCE, FILTER AND VGA INPUT
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
rsp sp inp 1k
rsn sn inn 1k
csp inp 0 1p
csn inn 0 1p
xcore inp inn n1p n1n n2p n2n en vcop vcon vcm vbf vtg vbcn vgx vbp vbpc vbpf ibias vdd 0 core
xleap n1p n1n n2p n2n outp outn vcm vbf vtg vbcn vbp vbpc vbpf ibias vdd 0 leapfrog
cvp outp 0 0.5p
cvn outn 0 0.5p
xagc vcop vcon en vcm ibias vbpf vgx vdd 0 agc
xslicer vcop vcon ibias clk vdd 0 slicer
cclk clk 0 10f

.control
op
ac dec 200 500k 40meg
let out_db = db(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata filter_ac.txt out_db

* the spectrum is the plot before the integrated one
noise v(outp,outn) vsp dec 20 100k 10meg
setplot previous
let density = onoise_spectrum
wrdata filter_noise.txt density
.endc
.end
