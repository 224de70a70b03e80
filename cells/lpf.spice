.subckt lpf out en fast fastb vpre vdd vss

* FILTER
xra out rmid vss sky130_fd_pr__res_high_po w=1 l=55.35 ; 0.9 of about 20 kOhm
xrb rmid mid vss sky130_fd_pr__res_high_po w=1 l=6.15 ; the rest, shorted while fast is high
* While fast is high, the transmission gate shorts xrb. With 1.45 times the pump current into 0.9 of
* the resistor the acquisition has some 1.3 times the locked bandwidth, all that its phase margin
* of 45 deg allows with the detector's half-period delay.
xsn rmid fast mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; with xsp some hundreds of Ohm against 2 kOhm
xsp rmid fastb mid vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low-Vt, shortest length: alone near 1.1 V at 1.62 V and -40 C, where a standard pfet of W 10 left 20 kOhm
* C1 of 66 pF puts the zero near a quarter of the crossover, so the slow part of the settling after
* the amplitude loop's start-up transient decays sooner.
xc1a mid vss sky130_fd_pr__cap_mim_m3_1 w=91 l=91 ; C1, four units of about 16.6 pF
xc1b mid vss sky130_fd_pr__cap_mim_m3_1 w=91 l=91
xc1c mid vss sky130_fd_pr__cap_mim_m3_1 w=91 l=91
xc1d mid vss sky130_fd_pr__cap_mim_m3_1 w=91 l=91
xc2 out vss sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7 ; C2, about 0.8 pF, its pole 15 times above the bandwidth; the vtg pole filters the ripple too

* PRECHARGE
* The pfets are low-Vt. At 1.62 V and -40 C a standard pair leaves a gap
* around 0.9 V where neither device turns on, and vpre sits in it.
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; a slow edge only delays the hand-over
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the nfet for mobility
xoutn out enb vpre vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; presets only C2, and its charge lands on C2 when en rises
xoutp out en vpre vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; presets only C2, and its charge lands on C2 when en rises
xmidn mid enb vpre vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; wide enough to preset C1 within a microsecond
xmidp mid en vpre vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; shortest low-Vt length, wide enough to preset C1 within a microsecond

.ends lpf
