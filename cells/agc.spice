.subckt agc inp inn en vcm vbn vbpf vgx vdd vss

* RECTIFIER: SOURCE-COUPLED PAIR ON THE VCO NODES
* In weak inversion the common source rises with the amplitude and hardly with the device's threshold.
xm1 vdd inp rs vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; weak inversion at 5 uA
xm2 vdd inn rs vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches xm1
xm3 rs vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 uA, half the vbn unit's W/L; four times its area, since its mismatch offsets the amplitude
xc1 rs vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; ripple at twice the VCO frequency

* COMMON MODE OF THE VCO NODES
* The reference pair must see the nodes' own common mode, which the CMFB holds only to some 40 mV of vcm.
xr1 inp cm vss sky130_fd_pr__res_high_po w=0.35 l=90
xr2 inn cm vss sky130_fd_pr__res_high_po w=0.35 l=90

* REFERENCE: SAME PAIR, LESS CURRENT
* Its source sits higher by n Vt ln(5/3.7), 8 mV at -40 C and 13 mV at 85 C, which the rectifier
* reaches at about 200 mVppd. With no oscillation that is all the margin that keeps the loop
* raising vgx, so every device that offsets it is large: with W 1 and W 4 devices a few mismatch
* samples at ss_cold held vgx low with the VCO stopped (doc/failures.rst, entry 23).
xm4 vdd cm rr vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches xm1
xm5 vdd cm rr vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches xm1
xm6 rr vbn vss vss sky130_fd_pr__nfet_01v8 w=2.96 l=8 ad=0.858 as=0.858 pd=6.5 ps=6.5 ; 3.7 uA sets the amplitude; area as xm3
xc2 rr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; same filter as the rectifier

* INTEGRATOR
xm7 ot vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; 2 uA
xm8 ma rr ot vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; low threshold for the 0.3 V inputs; 64 um2 for an offset well below the 8 to 13 mV that sets the amplitude
xm9 vgx rs ot vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches xm8
xm10 ma ma vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror, large area for its offset
xm11 vgx ma vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xm10
* The VCO's amplitude answers vgx like an integrator near its steady state, so an integrator alone
* leaves the loop ringing, and the first swing after start-up could take vgx past the point where
* the VCO stops. The resistor puts a zero in the loop: when the amplitude crosses its target, the
* OTA's current reverses and vgx steps by some 0.2 V at once.
xr3 vgx vc vss sky130_fd_pr__res_high_po w=0.35 l=54 ; about 50 kOhm
xc3 vc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF sets the loop's bandwidth well below the VCO

* START: VGX HELD AT THE RAIL WHILE EN IS LOW
* The integrator alone needs some 3 us to bring vgx up from its power-up level, and the kick dies
* away meanwhile, so the pair starts at its limit current and the loop only has to come down.
xm12 vgx en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, it only charges 1.8 pF
.ends agc
