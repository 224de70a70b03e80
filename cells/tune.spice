.subckt tune vtune vbf vbpf vbn vtg vbp vbpc vbcp vdd vss

* V-TO-I, FOLDED, LESS A FIXED 2 UA
* Folding keeps the converter's drain near 1 V, so it stays saturated at the top of the window.
* The 2 uA taken away moves every corner's lock point up onto the converter's linear part.
xm1 cd vtune sv vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; converter device, L 1 to match the vpre replica
xr1 sv vss vss sky130_fd_pr__res_high_po w=1 l=45 ; about 15 kOhm sets the slope, 40 to 48 uA/V over the corners
xm2 cd cd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; fold diode, lvt for headroom at 1.62 V
xm3 vtg cd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; ten times xm2, twice for each of the diode's five tails
xm4 vtg vbn vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=2 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; 21 uA, 4.2 uA for each of the diode's five tails
xm5 vtg vtg vss vss sky130_fd_pr__nfet_01v8 w=320 l=2 ad=92.8 as=92.8 pd=640.58 ps=640.58 ; vtg diode, five tuned tails at one tail's density
* vtg carries some 50 pF of tail gates in both filters and the VCO, and its pole lies inside the
* tuning loop. Five tails' current puts it at 4.5 MHz or more, near the load bias's own lag behind
* vtg, so the tails still move no faster than their loads.
* The MIM adds 2% to the line. It stays because ngspice draws the kit's mismatch instance by
* instance in netlist order: one instance fewer here gives every later device of the IP another
* draw for the same fixed seed (doc/failures.rst, entry 39).
xc1 vtg vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3 ; 1.1 pF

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

* PUMP REFERENCE: A FLOOR PLUS 0.4 OF A TUNED TAIL'S CURRENT
* Kvco falls as the lock current rises, so a pump current that rises with it keeps the loop's
* bandwidth within about 1.4 times over the corners, against 3 times with a fixed pump.
xm12 cpd vtg vss vss sky130_fd_pr__nfet_01v8 w=25.6 l=2 ad=7.424 as=7.424 pd=51.78 ps=51.78 ; 0.4 of a tuned tail
xm13 cpd cpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fold diode
xm14 vbcp cpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xm13
xm15 vbcp vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; 2 uA floor, so the pump works with the VCO at its floor current
xm16 vbcp vbcp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the pump's reference unit
.ends tune
