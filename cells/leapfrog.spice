.subckt leapfrog n1p n1n n2p n2n outp outn vcm vbf vtg vbcn vbp vbpc vbpf vbn vdd vss cs=1

* Transconductor sizes k and capacitor sides come from estal/ladder.py.

* NODE 2
xg12 n1p n1n n2p n2n vbf vtg vbcn vss gm k=1.07
xg32 n3p n3n n2n n2p vbf vtg vbcn vss gm k=0.804
xl2 n2p n2n n2p n2n vcm vbp vbpc vbpf vbn vdd vss load k=1.874
xc2a n2p n2n sky130_fd_pr__cap_mim_m3_1 w={23.81*sqrt(cs)} l={23.81*sqrt(cs)}
xc2b n2n n2p sky130_fd_pr__cap_mim_m3_1 w={23.81*sqrt(cs)} l={23.81*sqrt(cs)}

* NODE 3
xg23 n2p n2n n3p n3n vbf vtg vbcn vss gm k=1.244
xg43 n4p n4n n3n n3p vbf vtg vbcn vss gm k=0.811
xl3 n3p n3n n3p n3n vcm vbp vbpc vbpf vbn vdd vss load k=2.055
xc3a n3p n3n sky130_fd_pr__cap_mim_m3_1 w={28.02*sqrt(cs)} l={28.02*sqrt(cs)}
xc3b n3n n3p sky130_fd_pr__cap_mim_m3_1 w={28.02*sqrt(cs)} l={28.02*sqrt(cs)}

* NODE 4
xg34 n3p n3n n4p n4n vbf vtg vbcn vss gm k=1.233
xg54 n5p n5n n4n n4p vbf vtg vbcn vss gm k=0.826
xl4 n4p n4n n4p n4n vcm vbp vbpc vbpf vbn vdd vss load k=2.059
xc4a n4p n4n sky130_fd_pr__cap_mim_m3_1 w={28.02*sqrt(cs)} l={28.02*sqrt(cs)}
xc4b n4n n4p sky130_fd_pr__cap_mim_m3_1 w={28.02*sqrt(cs)} l={28.02*sqrt(cs)}

* NODE 5
xg45 n4p n4n n5p n5n vbf vtg vbcn vss gm k=1.211
xg65 outp outn n5n n5p vbf vtg vbcn vss gm k=1
xl5 n5p n5n n5p n5n vcm vbp vbpc vbpf vbn vdd vss load k=2.211
xc5a n5p n5n sky130_fd_pr__cap_mim_m3_1 w={23.81*sqrt(cs)} l={23.81*sqrt(cs)}
xc5b n5n n5p sky130_fd_pr__cap_mim_m3_1 w={23.81*sqrt(cs)} l={23.81*sqrt(cs)}

* NODE 6, THE OUTPUT
* The VGA input (0.25 pF differential) is part of this node's capacitance.
xg56 n5p n5n outp outn vbf vtg vbcn vss gm k=1
xgt6 outp outn outn outp vbf vtg vbcn vss gm k=1
xl6 outp outn outp outn vcm vbp vbpc vbpf vbn vdd vss load k=2
xc6a outp outn sky130_fd_pr__cap_mim_m3_1 w={11.22*sqrt(cs)} l={11.22*sqrt(cs)}
xc6b outn outp sky130_fd_pr__cap_mim_m3_1 w={11.22*sqrt(cs)} l={11.22*sqrt(cs)}
.ends leapfrog
