.subckt channels n1ip n1in n2ip n2in outip outin n1qp n1qn n2qp n2qn outqp outqn vcm vbf vtg vbcn vbp vbpc vbpf vbn vdd vss

* INTEGRATORS 2 TO 6, I AND Q
xleapi n1ip n1in n2ip n2in outip outin vcm vbf vtg vbcn vbp vbpc vbpf vbn vdd vss leapfrog
xleapq n1qp n1qn n2qp n2qn outqp outqn vcm vbf vtg vbcn vbp vbpc vbpf vbn vdd vss leapfrog

* ESTIMATED WIRE LOADS
* Node 2 of each channel runs from its leapfrog to the core.
cw18 n2ip vss 10f
cw19 n2in vss 10f
cw20 n2qp vss 10f
cw21 n2qn vss 10f
.ends channels
