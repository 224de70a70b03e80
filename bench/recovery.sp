ESTAL tuning loop: recovery from a VCO stopped during acquisition

* The master loop alone: bias, converter, the drawn core with the next stage on each node 1, slicer,
* watchdog, detector, pump and loop filter, wired as in cells/analog.spice. The
* filter's other integrators only load the bias lines, which the wire loads below stand in for.

* SUPPLY, BIAS REFERENCE, ENABLE AND REFERENCE CLOCK
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
ven enx 0 pwl(0 0 0.3u 0 0.301u {vdd})
ren enx en 100
.include reference.inc

* VCO STOP
* A kit transmission gate shorts the VCO's output nodes from 1.3 to 5.3 us, while the loop acquires,
* which outlasts the watchdog's detection time at every corner (3.2 us at ss_cold here). The restart
* then has 7 us to lock, released on the 8th VCO edge and in the acquisition mode up to the 32nd, as
* from enable, and the phase is read over the last 2 us. An nfet alone (W 60) has its gate only 0.6 V
* above the VCO's 1.05 V common mode at 1.62 V, and the VCO ran on against it at ss_cold and ss_hot;
* the pfet makes the short hold at every corner. The watchdog's block bench stops a clock low and high.
vstop stopx 0 pwl(0 0 1.3u 0 1.305u {vdd} 5.3u {vdd} 5.305u 0)
rstop stopx stop 1k
vstopb stopbx 0 pwl(0 {vdd} 1.3u {vdd} 1.305u 0 5.3u 0 5.305u {vdd})
rstopb stopbx stopb 1k
xstopn vcop stop vcon 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xstopp vcop stopb vcon vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* MASTER LOOP
xbias ibias vbf vbpf vcm vbcn vpre run vdd 0 bias
xtune vtune vbf vbpf ibias vtg vbp vbpc vbcp vdd 0 tune
xcore inip inin n1ip n1in n2ip n2in inqp inqn n1qp n1qn n2qp n2qn en vcop vcon vgx vcm vbf vtg vbcn vbp vbpc vbpf ibias vdd 0 core
xg12i n1ip n1in n2ip n2in vbf vtg vbcn 0 gm k=1.068
xl2i n2ip n2in n2ip n2in vcm vbp vbpc vbpf ibias vdd 0 load k=1.875
xg12q n1qp n1qn n2qp n2qn vbf vtg vbcn 0 gm k=1.068
xl2q n2qp n2qn n2qp n2qn vcm vbp vbpc vbpf ibias vdd 0 load k=1.875
xslicer vcop vcon ibias vcoclk vdd 0 slicer
xwatch vcoclk en vbf run vdd 0 watchdog
xpfd refclk vcoclk run up upb dn dnb fast fastb vdd 0 pfd
xcp dn dnb up upb fast fastb vbcp vtune vdd 0 cp
xlpf vtune run fast fastb vpre vdd 0 lpf

* FILTER INPUTS, QUIET AT THE COMMON MODE
rsip vcm inip 1k
rsin vcm inin 1k
csip inip 0 1p
csin inin 0 1p
rsqp vcm inqp 1k
rsqn vcm inqn 1k
csqp inqp 0 1p
csqn inqn 0 1p

* WIRE LOADS, AS IN CELLS/ANALOG.SPICE
cw1 vtg 0 120f
cw2 vbp 0 120f
cw3 vbpc 0 120f
cw4 vbcn 0 120f
cw5 vbf 0 120f
cw6 vbpf 0 120f
cw7 ibias 0 120f
cw8 vcm 0 80f
cw9 vtune 0 20f
cw10 vpre 0 20f
cw11 vcoclk 0 10f
cw12 up 0 5f
cw13 upb 0 5f
cw14 dn 0 5f
cw15 dnb 0 5f
cw22 vgx 0 10f
cw23 vbcp 0 10f
cw24 run 0 5f
cw25 fast 0 5f
cw26 fastb 0 5f

.option klu

.control
save v(vtune) v(run) v(refclk) v(vcoclk) v(stop)
tran 2.5n 12.3u 0 2.5n
let vtune = v(vtune)
let run = v(run)
let ref = v(refclk)
let clk = v(vcoclk)
let stop = v(stop)
set wr_singlescale
set wr_vecnames
wrdata recovery.txt vtune run ref clk stop
rusage time
.endc
.end
