.subckt analog vdd vss inip inin outip outin inqp inqn outqp outqn vcm refclk ibias en vcoclk

* BIAS, TUNING LOOP AND MASTER VCO, WITH THE FIRST INTEGRATOR OF EACH CHANNEL
xmaster vdd vss inip inin n1ip n1in n2ip n2in inqp inqn n1qp n1qn n2qp n2qn vcm vbf vtg vbcn vbp vbpc vbpf refclk ibias en vcoclk master

* INTEGRATORS 2 TO 6, I AND Q
xleapi n1ip n1in n2ip n2in outip outin vcm vbf vtg vbcn vbp vbpc vbpf ibias vdd vss leapfrog
xleapq n1qp n1qn n2qp n2qn outqp outqn vcm vbf vtg vbcn vbp vbpc vbpf ibias vdd vss leapfrog

* ESTIMATED WIRE LOADS
* Node 2 of each channel runs from its leapfrog to the core.
cw18 n2ip vss 10f
cw19 n2in vss 10f
cw20 n2qp vss 10f
cw21 n2qn vss 10f
.ends analog
