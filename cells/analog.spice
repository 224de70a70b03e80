.subckt analog vdd vss inip inin outip outin inqp inqn outqp outqn vcm refclk ibias en vcoclk

* BIAS, TUNING LOOP AND MASTER VCO, WITH THE FIRST INTEGRATOR OF EACH CHANNEL
xmaster vdd vss inip inin n1ip n1in n2ip n2in inqp inqn n1qp n1qn n2qp n2qn vcm vbf vtg vbcn vbp vbpc vbpf refclk ibias en vcoclk master

* INTEGRATORS 2 TO 6 OF BOTH CHANNELS
xchannels n1ip n1in n2ip n2in outip outin n1qp n1qn n2qp n2qn outqp outqn vcm vbf vtg vbcn vbp vbpc vbpf ibias vdd vss channels
.ends analog
