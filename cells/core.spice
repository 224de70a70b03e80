.subckt core inip inin n1ip n1in n2ip n2in inqp inqn n1qp n1qn n2qp n2qn en vcop vcon vgx vcm vbf vtg vbcn vbp vbpc vbpf vbn vdd vss

* MASTER VCO AND ITS AMPLITUDE LOOP, IN THE MIDDLE
xvco en vcop vcon vcm vbf vtg vbcn vgx vbp vbpc vbpf vbn vdd vss vco
xagc vcop vcon en vcm vbn vbpf vgx vdd vss agc

* INTEGRATOR 1 OF EACH CHANNEL, MIRRORED ABOUT THE VCO
xint1i inip inin n1ip n1in n2ip n2in vcm vbf vtg vbcn vbp vbpc vbpf vbn vdd vss int1
xint1q inqp inqn n1qp n1qn n2qp n2qn vcm vbf vtg vbcn vbp vbpc vbpf vbn vdd vss int1
.ends core
