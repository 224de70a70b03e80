.subckt tune vtune vbf vbpf vbn vtg vbp vbpc vbcp vdd vss

* V-TO-I, FOLDED, LESS A FIXED 2 UA
* Folding keeps the converter's drain near 1 V, so it stays saturated at the top of the window.
* The 2 uA taken away moves every corner's lock point up onto the converter's linear part.
xm1 cd vtune sv vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; converter device, L 1 to match the vpre replica
xr1 sv vss vss sky130_fd_pr__res_high_po w=1 l=45 ; about 15 kOhm sets the slope, 40 to 48 uA/V over the corners
xm2 cd cd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; fold diode, lvt for headroom at 1.62 V
xm3 vtg cd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; twice xm2, so the vtg diode is a whole tuned tail
xm4 vtg vbn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 4.2 uA, two fifths of the vbn unit
xm5 vtg vtg vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; vtg diode, a whole tuned tail
* The tails must not move faster than the load bias, whose line carries the gates of every load:
* a tail current that outruns its load pulls the node's common mode to ground. A slower pole costs
* the tuning loop's phase margin, so the diode carries a whole tail's current to hold it.
xc1 vtg vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3 ; 1.1 pF, with 48.5 pF of tail gates the pole of the first cut, 1.45 MHz at tt

* LOAD BIAS: REPLICA TAILS INTO A PFET DIODE
* The vbp line carries about 240 pF of load gates with both channels, and the replicas grow with it
* from the four of one channel's 130 pF. At one replica current it took 3 us to settle after
* power-up, with every node of the filter held at ground until then.
xm6 vbp vbf vss vss sky130_fd_pr__nfet_01v8 w=14.8 l=1 ad=4.292 as=4.292 pd=30.18 ps=30.18 ; 7.4 replica fixed tails
xm7 vbp vtg vss vss sky130_fd_pr__nfet_01v8 w=473.6 l=2 ad=137.3 as=137.3 pd=947.78 ps=947.78 ; 7.4 replica tuned tails
xm8a vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=740 l=2 ad=214.6 as=214.6 pd=1480.6 ps=1480.6 ; with xm8b 7.4 times 1/1.2 of a unit load, so the loads supply 20% extra
xm8b vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=740 l=2 ad=214.6 as=214.6 pd=1480.6 ps=1480.6 ; two halves, because the kit's models end at W 1010

* CASCODE BIAS: WIDE-SWING DIODE
* A narrow diode at the replica current puts the cascode gate so that the load keeps its Vds near
* Vdsat plus 0.1 V as the current moves.
xm9 vbpc vbf vss vss sky130_fd_pr__nfet_01v8 w=7.4 l=1 ad=2.146 as=2.146 pd=15.38 ps=15.38 ; 3.7 replica fixed tails, for the 74 pF of cascode gates
xm10 vbpc vtg vss vss sky130_fd_pr__nfet_01v8 w=236.8 l=2 ad=68.67 as=68.67 pd=474.18 ps=474.18 ; 3.7 replica tuned tails
xm11 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=35.15 l=1 ad=10.19 as=10.19 pd=70.88 ps=70.88 ; 1/14 of the cascode per unit current

* PUMP REFERENCE: A FLOOR PLUS 0.4 OF THE VTG DIODE CURRENT
* Kvco falls as the lock current rises, so a pump current that rises with it keeps the loop's
* bandwidth within about 1.4 times over the corners, against 3 times with a fixed pump.
xm12 cpd vtg vss vss sky130_fd_pr__nfet_01v8 w=25.6 l=2 ad=7.424 as=7.424 pd=51.78 ps=51.78 ; 0.4 of the vtg diode
xm13 cpd cpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fold diode
xm14 vbcp cpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xm13
xm15 vbcp vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; 2 uA floor, so the pump works with the VCO at its floor current
xm16 vbcp vbcp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the pump's reference unit
.ends tune
