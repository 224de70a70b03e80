.subckt cp up upb dn dnb fast fastb vbn out vdd vss

* PFET BIAS
xnref vbp vbn nref vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1 copy of the vbn device, 10 uA
xnrefsw nref vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; always-on copy of the up switch
xpref vbp vbp pref vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; L=1 keeps the gate area of xpsrc near the sink's, so both switch-off tails match
xprefsw pref vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; always-on copy of the dn switch

* BIAS DECOUPLING
* The source nodes of the current devices swing when the switches toggle and
* kick the gates through Cgs; these capacitors hold vbn and vbp steady.
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; about 1 pF
xcbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=44 l=44 ; about 4 pF, xpsrc has the larger Cgs

* SINK, UP
xnsrc out vbn nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the vbn device, 5 uA
xnsw nsrc up vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide, so its drop hardly shifts the mirror
xndum nsrc upb nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the switch, takes back its channel charge

* SOURCE, DN
xpsrc out vbp psrc vdd sky130_fd_pr__pfet_01v8 w=3.25 l=1 ad=0.943 as=0.943 pd=7.08 ps=7.08 ; half of 6.5, which against the diode's 6 makes up for the low Vds of xnref at 1.62 V
xpsw psrc dnb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drop matched by the bias copy
xpdum psrc dn psrc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the switch, takes back its channel charge

* ACQUISITION CURRENT
* While fast is high, 0.42 of a unit joins each current device at its switch, 1.45 times the locked
* current in the loop bench, which reads both modes.
* The same switch and dummy carry the current in both modes, and the added devices stay joined to
* out and to the switched node, so the charge injected at each edge, and with it the loop's static
* phase offset, hardly moves when the mode changes. They are turned on and off at their gates, with
* no device in series: added branches with switches of their own kicked the phase by 7 ns at ss_cold
* when the mode changed, and enables in series left too little headroom at 1.62 V
* (doc/failures.rst, entry 30).
xnsrc2 out vbn2 nsrc vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.42 of xnsrc, the least width
xpsrc2 out vbp2 psrc vdd sky130_fd_pr__pfet_01v8 w=1.365 l=1 ad=0.396 as=0.396 pd=3.31 ps=3.31 ; 0.42 of xpsrc
xgn1 vbn fast vbn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; passes vbn while fast is high; a few kOhm against 30 fF of gate
xgn2 vbn fastb vbn2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; with xgn1, a transmission gate
xgn3 vbn2 fastb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the gate at ground otherwise
xgp1 vbp fast vbp2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; passes vbp while fast is high
xgp2 vbp fastb vbp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; with xgp1, a transmission gate; low-Vt, as vbp sits near 0.8 V at 1.62 V
xgp3 vbp2 fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the gate at the supply otherwise

.ends cp
