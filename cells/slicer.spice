.subckt slicer inp inn vbn clk vdd vss

* BIAS
xm1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA tail, one unit of the vbn mirror
xm2 pb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA into the pfet diode
xm3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 0.5 uA/um keeps xm2 above 0.3 V at ss cold

* INPUT PAIR
xm4 fl inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; the gm input device
xm5 fr inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; matches xm4

* FOLDING SOURCES AND COMMON-GATE PFETS
* The common-gate pfets have their gates on vss and their wells on their sources, each in its own
* well. The fold nodes then stay one pfet Vsg above ground, which keeps the input drains above their
* gates up to a 1.2 V common mode.
xm6 fl pb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 15 uA, large area because its mismatch adds to the input offset
xm7 fr pb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 15 uA, large area because its mismatch adds to the input offset
xm8 dl vss fl fl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; low density for a low Vsg
xm9 out vss fr fr sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; low density for a low Vsg

* FIRST-STAGE LOAD AND CLAMP
* The clamp (own well on out) stops out about one pfet Vsg above ground. Without it out runs up to vdd, drags fr with
* it and comes back late, which stretches the high phase of clk.
xm10 dl dl vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; large area for matching, Vgs well below the common-gate drain limit
xm11 out dl vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xm10
xm12 vss vss out out sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; little capacitance on out, a short pfet would clamp too close to dl

* HYSTERESIS
* About 2 uA is taken from the fold node that holds the present decision, about 15 mV at the input.
* A VCO at low amplitude otherwise gives extra edges from kickback near its zero crossings.
xm19 hs vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; about 2 uA, a fifth of the vbn unit
xm20 fr clk hs vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; steers to fr while clk is high
xm21 fl outb hs vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; steers to fl while clk is low

* SECOND STAGE
xm13 out2 out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small gate on out; its Vgs is near that of xm10
xm14 out2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 5 uA, half of xm3

* OUTPUT INVERTERS
* L 0.5 gives edges of a few hundred ps at ff_cold, ample for a 10 MHz clock. Minimum-length
* inverters switch in some 20 ps there and cost the whole circuit four times the Newton iterations.
xm15 outb out2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small load on out2
xm16 outb out2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; threshold near mid-supply
xm17 clk outb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sub-ns edges into the pfd input
xm18 clk outb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sub-ns edges into the pfd input
.ends slicer
