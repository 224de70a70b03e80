.subckt vco en outp outn vcm vbf vtg vbcn vgx vbp vbpc vbpf vbn vdd vss

* INTEGRATOR A (OUTPUT NODE)
xga bp bn outp outn vbf vtg vbcn vss gm k=1 ; unit gm, as in the filter
xla outp outn outp outn vcm vbp vbpc vbpf vbn vdd vss load k=1.6 ; unit load plus the linear part and the pair of the regulator
xca1 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.22 l=9.22 ; four units a half, anti-parallel halves; unit side from the node's capacitance budget
xca2 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.22 l=9.22
xca3 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.22 l=9.22
xca4 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.22 l=9.22
xca5 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.22 l=9.22 ; plates swapped, the other half
xca6 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.22 l=9.22
xca7 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.22 l=9.22
xca8 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.22 l=9.22

* INTEGRATOR B, INVERTING
* At k 1 the sinks of its load are the weakest of any node, so the load's Miller capacitors are 0.3 pF
* for its common-mode loop's margin, and the MIM units give back their extra differential capacitance.
xgb outp outn bn bp vbf vtg vbcn vss gm k=1 ; unit gm, outputs swapped for the loop sign
xlb bp bn bp bn vcm vbp vbpc vbpf vbn vdd vss load k=1 miller=12 ; unit load
xcb1 bp bn sky130_fd_pr__cap_mim_m3_1 w=9.51 l=9.51 ; four units a half, anti-parallel halves
xcb2 bp bn sky130_fd_pr__cap_mim_m3_1 w=9.51 l=9.51
xcb3 bp bn sky130_fd_pr__cap_mim_m3_1 w=9.51 l=9.51
xcb4 bp bn sky130_fd_pr__cap_mim_m3_1 w=9.51 l=9.51
xcb5 bn bp sky130_fd_pr__cap_mim_m3_1 w=9.51 l=9.51 ; plates swapped, the other half
xcb6 bn bp sky130_fd_pr__cap_mim_m3_1 w=9.51 l=9.51
xcb7 bn bp sky130_fd_pr__cap_mim_m3_1 w=9.51 l=9.51
xcb8 bn bp sky130_fd_pr__cap_mim_m3_1 w=9.51 l=9.51

* AMPLITUDE REGULATOR
xgnl outp outn vbf vtg vbcn vgx vss gnl

* ENABLE: NODES SHORTED WHILE LOW
* Transmission gates of low-Vt devices. An nfet alone on enb has some 0.57 V of gate drive at 1.62 V with the nodes
* near 1.05 V, below its threshold at -40 C, and the pfet alone is weak with the nodes near 0.8 V.
xi1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)} ; minimum inverter
xi1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.29*0.5} as={0.29*0.5} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)} ; minimum inverter
xsap outp en outn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad={0.29*8} as={0.29*8} pd={2*(8+0.29)} ps={2*(8+0.29)} ; with xsan at most 3.3 kOhm from 0.8 to 1.3 V, a quarter of the Gnl's strongest -13 kOhm
xsan outp enb outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)} ; carries the short with the nodes low, where the pfet fades
xsbp bp en bn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad={0.29*8} as={0.29*8} pd={2*(8+0.29)} ps={2*(8+0.29)} ; matches xsap
xsbn bp enb bn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)} ; matches xsan

* START KICK, DELAYED PAST THE SWITCH TURN-OFF
* Long-channel inverters delay the kick by about a nanosecond, so the shorting switches are already off.
xi2p end enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} ; long channel for delay
xi2n end enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} ; long channel for delay
xi3p endb end vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} ; long channel for delay
xi3n endb end vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} ; long channel for delay
xck1 end outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF kick, about 35 mV on the node
xck2 endb outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; complementary kick
.ends vco
