.subckt tune vtune vbf vbpf vbn vtg vbp vbpc vbcp vdd vss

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

* LOAD BIAS: FOUR REPLICA TAILS INTO A PFET DIODE
* The vbp line carries about 130 pF of load gates. At one replica current it took 3 us to settle
* after power-up, with every node of the filter held at ground until then.
xm6 vbp vbf vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; four replica fixed tails
xm7 vbp vtg vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 ; four replica tuned tails
xm8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=800 l=2 ad=232 as=232 pd=1600.58 ps=1600.58 ; four times 1/1.2 of a unit load, so the loads supply 20% extra

* CASCODE BIAS: WIDE-SWING DIODE
* A narrow diode at the replica current puts the cascode gate so that the load keeps its Vds near
* Vdsat plus 0.1 V as the current moves.
xm9 vbpc vbf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two replica fixed tails, for the 40 pF of cascode gates
xm10 vbpc vtg vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; two replica tuned tails
xm11 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19 l=1 ad=5.51 as=5.51 pd=38.58 ps=38.58 ; 1/14 of the cascode per unit current

* PUMP REFERENCE: A FLOOR PLUS 0.8 OF THE VTG DIODE CURRENT
* Kvco falls as the lock current rises, so a pump current that rises with it keeps the loop's
* bandwidth within about 1.4 times over the corners, against 3 times with a fixed pump.
xm12 cpd vtg vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=1 ad=3.71 as=3.71 pd=26.18 ps=26.18 ; 0.8 of the vtg diode
xm13 cpd cpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fold diode
xm14 vbcp cpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xm13
xm15 vbcp vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; 2 uA floor, so the pump works with the VCO at its floor current
xm16 vbcp vbcp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the pump's reference unit
.ends tune
