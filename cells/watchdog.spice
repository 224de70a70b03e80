.subckt watchdog clk en vbf run vdd vss

* Holds the tuning loop in its preset state while the VCO gives no edges: run is en and alive.
* Each edge of clk tops up the timing node w through a pull-up that conducts for the delay of four
* slow inverters; a copy of the fixed-tail current drains w between edges. With no edge for about
* 2 us, w falls through the threshold of xt1, alive falls, and the detector's hold-off counter is
* cleared and the loop filter preset to vpre until edges come back. The loop then re-arms after four
* edges, as after enable. A 1 MHz clock, the VCO at vtune 0 V, lowers w by a fifth of the supply
* between edges, so only a stopped VCO is taken for one. No node is held by a latch.

* EDGE PULSES
xclkb clk clkb vdd vss wd_inv
xdel1 clk del1 vdd vss wd_slow
xdel2 del1 del2 vdd vss wd_slow
xdel3 del2 del3 vdd vss wd_slow
xdel4 del3 del vdd vss wd_slow
xdelb del delb vdd vss wd_inv
* rising edge: clkb low at once, del still low for the delay
xpr1 r1 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fills w from empty within one pulse
xpr2 w del r1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; in series, off once del follows clk
* falling edge: clk low at once, delb still low for the delay
xpf1 f1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fills w from empty within one pulse
xpf2 w delb f1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; in series, off once delb follows clk

* TIMER
xcw w vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 0.2 pF, a detection time of about 2 us with the drain below
* Eight W 0.5 L 1 devices in series draw about 1/64 of the 10 uA vbf diode (W 4 L 1), some 0.16 uA.
* Units of the diode's length track it over the corners; one long narrow device does not.
xdrain1 w vbf d1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit of the drain stack
xdrain2 d1 vbf d2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit of the drain stack
xdrain3 d2 vbf d3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit of the drain stack
xdrain4 d3 vbf d4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit of the drain stack
xdrain5 d4 vbf d5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit of the drain stack
xdrain6 d5 vbf d6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit of the drain stack
xdrain7 d6 vbf d7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit of the drain stack
xdrain8 d7 vbf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit of the drain stack

* THRESHOLD AND OUTPUT
xt1 w wb vdd vss wd_inv
xt2 wb alive vdd vss wd_inv
xand en alive runb vdd vss wd_nand2
xrun runb run vdd vss wd_inv
.ends watchdog

.subckt wd_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; L 0.5 for edges of a few hundred ps
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; twice the nfet for mobility
.ends wd_inv

.subckt wd_slow a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the pulse width, a few ns
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; long channel sets the pulse width, a few ns
.ends wd_slow

.subckt wd_nand2 a b y vdd vss
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; two in series, twice the inverter nfet
xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; two in series, twice the inverter nfet
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; same as the inverter pfet
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; same as the inverter pfet
.ends wd_nand2
