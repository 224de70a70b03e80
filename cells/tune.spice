.subckt tune vtune vbf vbpf vbn vtg vbp vbpc vdd vss

* V-TO-I, FOLDED, LESS A FIXED 2 UA
* Folding keeps the converter's drain near 1 V, so it stays saturated at the top of the window.
* The 2 uA taken away moves every corner's lock point up onto the converter's linear part.
xm1 cd vtune sv vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; converter device, L 1 to match the vpre replica
xr1 sv vss vss sky130_fd_pr__res_high_po w=1 l=45 ; about 15 kOhm sets the slope, 40 to 48 uA/V over the corners
xm2 cd cd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; fold diode, lvt for headroom at 1.62 V
xm3 vtg cd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xm2
xm4 vtg vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 2.1 uA, a fifth of the vbn unit
xm5 vtg vtg vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; vtg diode, half a tuned tail
* The tails must not move faster than the load bias, whose line carries the gates of every load:
* a tail current that outruns its load pulls the node's common mode to ground.
xc1 vtg vss sky130_fd_pr__cap_mim_m3_1 w=78 l=78 ; 12 pF, see note above

* LOAD BIAS: REPLICA TAIL INTO PFET DIODE
xm6 vbp vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; replica fixed tail
xm7 vbp vtg vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; replica tuned tail
xm8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 ; 1/1.2 of a unit load, so the loads supply 20% extra

* CASCODE BIAS: WIDE-SWING DIODE
* A narrow diode at the replica current puts the cascode gate so that the load keeps its Vds near
* Vdsat plus 0.1 V as the current moves.
xm9 vbpc vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; replica fixed tail
xm10 vbpc vtg vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; replica tuned tail
xm11 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.5 l=1 ad=2.755 as=2.755 pd=19.58 ps=19.58 ; 1/14 of the cascode per unit current
.ends tune
