.subckt master vdd vss inip inin n1ip n1in n2ip n2in inqp inqn n1qp n1qn n2qp n2qn vcm vbf vtg vbcn vbp vbpc vbpf refclk ibias en vcoclk

* BIAS AND TUNING
xbias ibias vbf vbpf vcm vbcn vpre run vdd vss bias
xtune vtune vbf vbpf ibias vtg vbp vbpc vbcp vdd vss tune

* MASTER VCO BETWEEN THE FIRST INTEGRATORS OF I AND Q
xcore inip inin n1ip n1in n2ip n2in inqp inqn n1qp n1qn n2qp n2qn en vcop vcon vgx vcm vbf vtg vbcn vbp vbpc vbpf ibias vdd vss core

* TUNING LOOP
xslicer vcop vcon ibias vcoclk vdd vss slicer
* run is en while the VCO gives edges; it re-arms the hold-off and presets the loop filter when
* the VCO stops, so a stopped VCO cannot hold vtune at a rail.
xwatch vcoclk en vbf run vdd vss watchdog
xpfd refclk vcoclk run up upb dn dnb fast fastb vdd vss pfd
* A higher vtune gives a higher frequency, so up drives the pump's source side
xcp dn dnb up upb fast fastb vbcp vtune vdd vss cp
xlpf vtune run fast fastb vpre vdd vss lpf

* ESTIMATED WIRE LOADS
* Bias lines run the length of both filters; signal nets between blocks are short. The drawn core's
* own nets (node 1 and the VCO) carry their extracted wiring instead.
cw1 vtg vss 120f
cw2 vbp vss 120f
cw3 vbpc vss 120f
cw4 vbcn vss 120f
cw5 vbf vss 120f
cw6 vbpf vss 120f
cw7 ibias vss 120f
cw8 vcm vss 80f
cw9 vtune vss 20f
cw10 vpre vss 20f
cw22 vgx vss 10f
cw23 vbcp vss 10f
cw11 vcoclk vss 10f
cw24 run vss 5f
cw12 up vss 5f
cw13 upb vss 5f
cw14 dn vss 5f
cw15 dnb vss 5f
cw25 fast vss 5f
cw26 fastb vss 5f
.ends master
