.subckt int1 inp inn n1p n1n n2p n2n vcm vbf vtg vbcn vbp vbpc vbpf vbn vdd vss

* Transconductor sizes k and capacitor sides come from estal/ladder.py.

* INPUT, TERMINATION, FEEDBACK FROM NODE 2
xgin inp inn n1p n1n vbf vtg vbcn vss gm k=1.006
xgt1 n1p n1n n1n n1p vbf vtg vbcn vss gm k=1
xg21 n2p n2n n1n n1p vbf vtg vbcn vss gm k=0.936
xl1 n1p n1n n1p n1n vcm vbp vbpc vbpf vbn vdd vss load k=2.942

* Unit side from the node's capacitance budget, less the parasitics of its devices
xc11 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=5.60 l=5.60 ; four units a half, anti-parallel halves
xc12 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=5.60 l=5.60
xc13 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=5.60 l=5.60
xc14 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=5.60 l=5.60
xc15 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=5.60 l=5.60 ; plates swapped, the other half
xc16 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=5.60 l=5.60
xc17 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=5.60 l=5.60
xc18 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=5.60 l=5.60
.ends int1
