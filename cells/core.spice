.subckt core inp inn n1p n1n n2p n2n en vcop vcon vcm vbf vtg vbcn vbp vbpc vbpf vbn vdd vss cs=1

* MASTER VCO
xvco en vcop vcon vcm vbf vtg vbcn vbp vbpc vbpf vbn vdd vss vco

* Transconductor sizes k and capacitor sides come from estal/ladder.py.

* INTEGRATOR 1: INPUT, TERMINATION, FEEDBACK FROM NODE 2
xgin inp inn n1p n1n vbf vtg vbcn vss gm k=1.006
xgt1 n1p n1n n1n n1p vbf vtg vbcn vss gm k=1
xg21 n2p n2n n1n n1p vbf vtg vbcn vss gm k=0.935
xl1 n1p n1n n1p n1n vcm vbp vbpc vbpf vbn vdd vss load k=2.941
* Areas are g1 times the VCO node's total less the node's own parasitics, both scaled by cs.
xc1a n1p n1n sky130_fd_pr__cap_mim_m3_1 w={13.73*sqrt(cs)} l={13.73*sqrt(cs)}
xc1b n1n n1p sky130_fd_pr__cap_mim_m3_1 w={13.73*sqrt(cs)} l={13.73*sqrt(cs)}
.ends core
