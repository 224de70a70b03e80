.subckt gnl outp outn vbf vtg vbcn vgx vss

* LINEAR PART, A QUARTER OF THE UNIT GM
xlin outp outn outn outp vbf vtg vbcn vss gm k=0.25 ; positive conductance that the pair must overcome

* CROSS-COUPLED PAIR
xm5 outn outp sc vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; weak inversion at the regulated current
xm6 outp outn sc vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches xm5

* TAIL: STEERED BY THE AMPLITUDE LOOP, LIMITED TO A FIXED TAIL AND HALF A TUNED TAIL
xm7 sc vgx sl vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; steered by the amplitude loop, wide for a low gate voltage
xm8 sl vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; limit: a fixed tail, so the VCO runs on the floor current
xm9 sl vtg vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; limit: half a tuned tail
.ends gnl
