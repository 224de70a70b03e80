supply current of each block from an operating point, vtune held at the tt lock point, run high as while the loop runs

.param vtune=0.895

* SUPPLY OF EACH BLOCK THROUGH ITS OWN 0 V SOURCE
vdd vdd 0 {vdd}
vbias vdd dbias 0
vtune_s vdd dtune 0
vcore vdd dcore 0
vleapi vdd dleapi 0
vleapq vdd dleapq 0
vslicer vdd dslicer 0
vwatch vdd dwatch 0
vpfd vdd dpfd 0
vcp vdd dcp 0
vlpf vdd dlpf 0

* REFERENCES AND CONTROLS
* run is held high as while the loop runs, so the preset replica is off. The watchdog drives its
* own copy, since in an operating point no VCO edge keeps it alive. The total takes in the 10 uA
* reference that the pin draws from the supply.
ibias vdd ibias 10u
ven enx 0 dc {vdd}
ren enx en 100
vrun runx 0 dc {vdd}
rrun runx run 100
vref refx 0 dc 0
rref refx refclk 100
vt vtx 0 dc {vtune}
rt vtx vtune 1k

* THE BLOCKS OF CELLS/MASTER.SPICE AND CELLS/ANALOG.SPICE
xbias ibias vbf vbpf vcm vbcn vpre run dbias 0 bias
xtune vtune vbf vbpf ibias vtg vbp vbpc vbcp dtune 0 tune
xcore inip inin n1ip n1in n2ip n2in inqp inqn n1qp n1qn n2qp n2qn en vcop vcon vgx vcm vbf vtg vbcn vbp vbpc vbpf ibias dcore 0 core
xleapi n1ip n1in n2ip n2in outip outin vcm vbf vtg vbcn vbp vbpc vbpf ibias dleapi 0 leapfrog
xleapq n1qp n1qn n2qp n2qn outqp outqn vcm vbf vtg vbcn vbp vbpc vbpf ibias dleapq 0 leapfrog
xslicer vcop vcon ibias vcoclk dslicer 0 slicer
xwatch vcoclk en vbf watchrun dwatch 0 watchdog
xpfd refclk vcoclk run up upb dn dnb fast fastb dpfd 0 pfd
xcp dn dnb up upb fast fastb vbcp vtune dcp 0 cp
xlpf vtune run fast fastb vpre dlpf 0 lpf

* INPUTS AT THE COMMON MODE
rsip vcm inip 1k
rsin vcm inin 1k
rsqp vcm inqp 1k
rsqn vcm inqn 1k

.control
op
let bias_ua = i(vbias) * 1e6
let tune_ua = i(vtune_s) * 1e6
let core_ua = i(vcore) * 1e6
let leapfrog_i_ua = i(vleapi) * 1e6
let leapfrog_q_ua = i(vleapq) * 1e6
let slicer_ua = i(vslicer) * 1e6
let watchdog_ua = i(vwatch) * 1e6
let pfd_ua = i(vpfd) * 1e6
let cp_ua = i(vcp) * 1e6
let lpf_ua = i(vlpf) * 1e6
let total_ua = 10 + bias_ua + tune_ua + core_ua + leapfrog_i_ua + leapfrog_q_ua + slicer_ua + watchdog_ua + pfd_ua + cp_ua + lpf_ua
print bias_ua tune_ua core_ua leapfrog_i_ua leapfrog_q_ua slicer_ua watchdog_ua pfd_ua cp_ua lpf_ua total_ua
.endc
.end
