* 10 MHZ REFERENCE CLOCK, SHARED BY THE BENCHES OF THE LOOP
* A 10 MHz ramp squared by two kit inverters, as a buffer squares a crystal oscillator's output:
* real edges of 0.1 to 0.3 ns, fed through 100 Ohm. The ramp rises in 8 ns and falls over the other
* 92, so the source puts a breakpoint 4 ns before each rising edge, the one that the detector acts
* on, and the simulator steps through that edge and a VCO edge near it in fractions of a nanosecond.
* From a sine, which has no breakpoints, the simulator stepped 2.5 ns across both edges: their times
* were off by up to a nanosecond, and the loop tracked that error as phase wander (doc/failures.rst,
* entry 29). The falling edge, which the detector does not use, comes on the slow ramp.
vref refs 0 pwl(0 0 8n {vdd} 100n 0) r=0
xrefbuf refs refx vdd 0 clock_squarer
rref refx refclk 100
.subckt clock_squarer a y vdd vss
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; short, for a sharp threshold on the ramps
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet for mobility
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the detector's input buffers and 100 Ohm
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nfet for mobility
.ends clock_squarer
