.subckt pfd ref vco en up upb dn dnb fast fastb vdd vss

* Every logic device has L 0.5. Edges of 0.1 to 0.3 ns are ample at 10 MHz, and minimum-length
* gates, which switch in some 20 ps at ff_cold, multiply the Newton iterations of the whole circuit.
* The flops are true single-phase clocked (TSPC): no node is held by a regenerative latch, so no
* node of a flop has two solutions at one time point of a long transient step (doc/failures.rst,
* entries 9 and 14). Their dynamic nodes are held for at most half a 10 MHz period while running;
* the detector flops hold a reset state for longer, and a clock edge or reset rewrites it.

* INPUT BUFFERS
* The counter hangs on its own vco branch, and ref carries a matching dummy,
* so both detector flops are clocked with equal delay.
xref1 ref refx vdd vss pfd_inv
xref2 refx refi vdd vss pfd_inv
xref3 refx refload vdd vss pfd_inv
xvco1 vco vcox vdd vss pfd_inv
xvco2 vcox vcoi vdd vss pfd_inv
* the counter's clock stops once slow is high, so its flops stop switching after the acquisition
xvco3 vcox slow vcoc vdd vss pfd_nor2
xen1 en enx vdd vss pfd_inv
xen2 enx eni vdd vss pfd_inv

* HOLD-OFF AND ACQUISITION COUNTER
* A ripple counter of toggling flops, cleared while en is low. Release rises on the eighth vco edge
* and arms the detector. Slow rises on the 32nd and ends the acquisition mode: from release to slow,
* fast is high and the pump and the loop filter run at some 1.3 times the loop's bandwidth. Slow then
* holds the counter's clock low, so the counter no longer switches. Release and slow are held by flops
* with keepers, which would otherwise float with their clocks stopped.
* The VCO's amplitude overshoots after enable, and until the amplitude loop has pulled it back its
* frequency runs up to a quarter low at the slow corners. Released on the fourth edge, the loop
* chased that dip and carried the error well past the acquisition (doc/failures.rst, entry 39).
xcount0 vcoc qb0 enx q0 qb0 vdd vss pfd_dff
xcount1 qb0 qb1 enx q1 qb1 vdd vss pfd_dff
xrelease qb2 enx release vdd vss pfd_hold
xcount2 qb1 qb2 enx q2 qb2 vdd vss pfd_dff
xcount3 qb2 qb3 enx q3 qb3 vdd vss pfd_dff
xcount4 qb3 qb4 enx q4 qb4 vdd vss pfd_dff
xslow qb4 enx slow vdd vss pfd_hold
* ACQUISITION MODE
xslowb slow slowb vdd vss pfd_inv
xfastb release slowb fastb vdd vss pfd_nand2
xfast fastb fast vdd vss pfd_inv

* PHASE DETECTOR FLOPS
xupff refi clr upq upqb vdd vss pfd_set
xdnff vcoi clr dnq dnqb vdd vss pfd_set

* RESET
* The flops are cleared from the buffered outputs, so the pump switches have
* seen a full pulse before the clear starts. Release low holds them cleared.
xboth up dn bothb vdd vss pfd_nand2
xdelay1 bothb delay1 vdd vss pfd_inv_slow
xdelay2 delay1 delay2 vdd vss pfd_inv_slow
xclr release delay2 clr vdd vss pfd_nand2
xclrb clr clrb vdd vss pfd_inv

* OUTPUTS
* The complement runs through an always-on transmission gate in place of the
* first inverter, so both edges leave the last stage nearly together.
xup1 upq upx vdd vss pfd_inv
xup2 upx up vdd vss pfd_drv
xupt upq upt vdd vss pfd_tg
xup3 upt upb vdd vss pfd_drv
xdn1 dnq dnx vdd vss pfd_inv
xdn2 dnx dn vdd vss pfd_drv
xdnt dnq dnt vdd vss pfd_tg
xdn3 dnt dnb vdd vss pfd_drv

.ends pfd

.subckt pfd_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; L 0.5 for edges of a few hundred ps
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; twice the nfet for mobility
.ends pfd_inv

.subckt pfd_nor2 a b y vdd vss
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; same as the inverter nfet
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; same as the inverter nfet
xp1 y a m vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18 ; two in series, twice the inverter pfet
xp2 m b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18 ; two in series, twice the inverter pfet
.ends pfd_nor2

.subckt pfd_inv_slow a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the anti-dead-zone delay
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; long channel sets the anti-dead-zone delay
.ends pfd_inv_slow

.subckt pfd_drv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; drives the pump switch gates
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18 ; twice the nfet for mobility
.ends pfd_drv

.subckt pfd_tg a y vdd vss
xn a vdd y vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; delay close to one pfd_inv
xp a vss y vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; delay close to one pfd_inv
.ends pfd_tg

.subckt pfd_nand2 a b y vdd vss
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; two in series, twice the inverter nfet
xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; two in series, twice the inverter nfet
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; same as the inverter pfet
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; same as the inverter pfet
.ends pfd_nand2

* Detector flop: TSPC with D held high and an active-high reset. While clk is low, x is precharged
* high unless rst is high; while clk is high, qb is pulled low if x is high. rst pulls x low, which
* lets xp3 take qb high whatever clk does, and x stays low until clk falls, so a reset that ends
* while clk is still high does not set the flop again. In each series stack the clocked device sits
* next to the dynamic node, so no node inside a stack can share charge with x or qb while the clock
* holds them (doc/failures.rst, entries 26 and 27). q is the buffered output.
.subckt pfd_set clk rst q qb vdd vss
xp2 a rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; blocks the precharge during reset, so the two never fight
xp1 x clk a vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; precharge; next to x, so that a reset ending while clk is high leaves no charge on a to share into x
xn1 x rst vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; reset pulls x low
xp3 qb x vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; takes qb high once x is low
xn3 qb clk b vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; evaluates on the rising clock; next to qb, so that qb shares no charge with b while clk is low
xn2 b x vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; two in series, twice the inverter nfet
xq qb q vdd vss pfd_inv
.ends pfd_set

* Release flop: the detector flop with a keeper. With its clock stopped low, qb would float low for as
* long as the loop runs; the long, narrow xk holds it there while q is high, and the flop's xp3 overrides it
* when rst clears the flop.
.subckt pfd_hold clk rst q vdd vss
xff clk rst q qb vdd vss pfd_set
xk qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, about a tenth of the strength of the flop's xp3
.ends pfd_hold

* Counter flop: TSPC rising-edge D flop with an active-high clear. Stage 1 takes n to not D while
* clk is low; stage 2 precharges x high while clk is low and pulls it low on the rising clock if n
* is high; stage 3 takes qi to not x while clk is high and holds it while clk is low. clr pulls x
* low and blocks its precharge, which takes qi high and q low. q and qb are static buffers of qi.
* D may change while clk is high: stage 1 can then only pull n low, which x no longer sees.
.subckt pfd_dff clk d clr q qb vdd vss
xp1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; same as the inverter pfet, stage 1 has half a period to settle
xp2 n clk s1 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; stage 1 is transparent while clk is low
xn1 n d vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; same as the inverter nfet
xp4 s3 clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; blocks the precharge while cleared
xp3 x clk s3 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; precharge of x; next to x, as in pfd_set
xn2 x n s2 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; two in series, twice the inverter nfet
xn3 s2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; evaluates on the rising clock
xn4 x clr vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; clear pulls x low
xp5 qi x vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; takes qi high once x is low
xn6 qi clk s4 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; stage 3 drives only while clk is high; next to qi, so that qi shares no charge with s4 while clk is low
xn5 s4 x vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; two in series, twice the inverter nfet
xq qi q vdd vss pfd_inv
xqb q qb vdd vss pfd_inv
.ends pfd_dff
