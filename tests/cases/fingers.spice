* three fingers of one device, the middle one drawn the other way round, a lone device and a capacitor
.subckt pair a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=7 as=0.75 ps=3.5 w=5 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.75 pd=3.5 as=1.5 ps=7 w=5 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=7 as=750m ps=3.5 w=5 l=0.5
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=2 l=1
C0 a vss 1.5f
.ends pair
