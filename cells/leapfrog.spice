.subckt leapfrog n1p n1n n2p n2n outp outn vcm vbf vtg vbcn vbp vbpc vbpf vbn vdd vss

* Transconductor sizes k and capacitor sides come from estal/ladder.py.

* NODE 2
xg12 n1p n1n n2p n2n vbf vtg vbcn vss gm k=1.068
xg32 n3p n3n n2n n2p vbf vtg vbcn vss gm k=0.807
xl2 n2p n2n n2p n2n vcm vbp vbpc vbpf vbn vdd vss load k=1.875
xc21 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=11.49 l=11.49
xc22 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=11.49 l=11.49
xc23 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=11.49 l=11.49
xc24 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=11.49 l=11.49
xc25 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=11.49 l=11.49
xc26 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=11.49 l=11.49
xc27 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=11.49 l=11.49
xc28 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=11.49 l=11.49

* NODE 3
xg23 n2p n2n n3p n3n vbf vtg vbcn vss gm k=1.238
xg43 n4p n4n n3n n3p vbf vtg vbcn vss gm k=0.814
xl3 n3p n3n n3p n3n vcm vbp vbpc vbpf vbn vdd vss load k=2.052
xc31 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
xc32 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
xc33 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
xc34 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
xc35 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
xc36 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
xc37 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
xc38 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76

* NODE 4
xg34 n3p n3n n4p n4n vbf vtg vbcn vss gm k=1.227
xg54 n5p n5n n4n n4p vbf vtg vbcn vss gm k=0.829
xl4 n4p n4n n4p n4n vcm vbp vbpc vbpf vbn vdd vss load k=2.056
xc41 n4p n4n sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
xc42 n4p n4n sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
xc43 n4p n4n sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
xc44 n4p n4n sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
xc45 n4n n4p sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
xc46 n4n n4p sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
xc47 n4n n4p sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
xc48 n4n n4p sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76

* NODE 5
xg45 n4p n4n n5p n5n vbf vtg vbcn vss gm k=1.206
xg65 outp outn n5n n5p vbf vtg vbcn vss gm k=1
xl5 n5p n5n n5p n5n vcm vbp vbpc vbpf vbn vdd vss load k=2.206
xc51 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=11.52 l=11.52
xc52 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=11.52 l=11.52
xc53 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=11.52 l=11.52
xc54 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=11.52 l=11.52
xc55 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=11.52 l=11.52
xc56 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=11.52 l=11.52
xc57 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=11.52 l=11.52
xc58 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=11.52 l=11.52

* NODE 6, THE OUTPUT
* The VGA input (0.25 pF differential) is part of this node's capacitance. Its 0.5 pF a side to ground
* also loads the common-mode loop, so the load's Miller capacitors are twice the others (0.4 pF), and
* the MIM units are smaller by their extra differential capacitance.
xg56 n5p n5n outp outn vbf vtg vbcn vss gm k=1
xgt6 outp outn outn outp vbf vtg vbcn vss gm k=1
xl6 outp outn outp outn vcm vbp vbpc vbpf vbn vdd vss load k=2 miller=14
xc61 outp outn sky130_fd_pr__cap_mim_m3_1 w=3.66 l=3.66
xc62 outp outn sky130_fd_pr__cap_mim_m3_1 w=3.66 l=3.66
xc63 outp outn sky130_fd_pr__cap_mim_m3_1 w=3.66 l=3.66
xc64 outp outn sky130_fd_pr__cap_mim_m3_1 w=3.66 l=3.66
xc65 outn outp sky130_fd_pr__cap_mim_m3_1 w=3.66 l=3.66
xc66 outn outp sky130_fd_pr__cap_mim_m3_1 w=3.66 l=3.66
xc67 outn outp sky130_fd_pr__cap_mim_m3_1 w=3.66 l=3.66
xc68 outn outp sky130_fd_pr__cap_mim_m3_1 w=3.66 l=3.66

* ESTIMATED WIRE LOADS
* Nodes 3 to 6 run between neighbouring cells of the filter: 5 fF a side, 2.5 fF differential, as
* estal/ladder.py budgets. Node 2's wiring to the core is in cells/channels.spice.
cw3p n3p vss 5f
cw3n n3n vss 5f
cw4p n4p vss 5f
cw4n n4n vss 5f
cw5p n5p vss 5f
cw5n n5n vss 5f
cw6p outp vss 5f
cw6n outn vss 5f
.ends leapfrog
