.subckt gnl outp outn vbf vtg vbcn vss

* LINEAR PART, 0.3 OF THE UNIT GM
xlin outp outn outn outp vbf vtg vbcn vss gm k=0.3 ; positive conductance that the pair must overcome

* CROSS-COUPLED PAIR AT THE INPUT DEVICE'S CURRENT DENSITY
xm5 outn outp sc vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; 0.2 of the gm input device, so its conductance is a fixed ratio of the linear part
xm6 outp outn sc vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; matches xm5

* TAIL, TWO 0.2 COPIES OF THE GM TAILS
xm7 sc vbf vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; fixed share
xm8 sc vtg vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=1 ad=3.712 as=3.712 pd=26.18 ps=26.18 ; tuned share
.ends gnl
