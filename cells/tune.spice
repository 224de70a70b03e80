.subckt tune vtune vbf vbpf vtg vbp vbpc vdd vss

* V-TO-I, SUBTRACTED FROM A FIXED 70 UA
xm1 vtg vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=2 ad={0.29*28} as={0.29*28} pd={2*(28+0.29)} ps={2*(28+0.29)} ; 70 uA fixed current, covers ss_hot with 10% to spare
xm2 vtg vtune sv vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad={0.29*10} as={0.29*10} pd={2*(10+0.29)} ps={2*(10+0.29)} ; converter device, L=1 for matching with the vpre replica
xr1 sv vss vss sky130_fd_pr__res_high_po w=1 l=30 ; about 10 kOhm sets the converter slope
xm3 vtg vtg vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad={0.29*8} as={0.29*8} pd={2*(8+0.29)} ps={2*(8+0.29)} ; vtg diode, half the tuned tail of a unit gm
* The tails must not move faster than the load bias, whose line carries the gates of every load:
* a tail current that outruns its load pulls the node's common mode to ground.
xc1 vtg vss sky130_fd_pr__cap_mim_m3_1 w=78 l=78 ; 12 pF, see note above

* LOAD BIAS: REPLICA TAIL INTO PFET DIODE
xm4 vbp vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)} ; replica fixed tail
xm5 vbp vtg vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad={0.29*16} as={0.29*16} pd={2*(16+0.29)} ps={2*(16+0.29)} ; replica tuned tail
xm6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=53 l=2 ad={0.29*53} as={0.29*53} pd={2*(53+0.29)} ps={2*(53+0.29)} ; load diode, 1/1.2 of a unit load so the loads supply 20% extra

* CASCODE BIAS: REPLICA CURRENT DROPS 7 KOHM BELOW A SECOND LOAD DIODE
* The drop grows with the tail current, so the load keeps its saturation margin as vtune moves.
xm7 vbpc vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)} ; replica fixed tail
xm8 vbpc vtg vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad={0.29*16} as={0.29*16} pd={2*(16+0.29)} ps={2*(16+0.29)} ; replica tuned tail
xr2 vbpd vbpc vss sky130_fd_pr__res_high_po w=1 l=20 ; about 7 kOhm: the cascode drop grows with the current
xm9 vbpd vbpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=53 l=2 ad={0.29*53} as={0.29*53} pd={2*(53+0.29)} ps={2*(53+0.29)} ; same as xm6
.ends tune
