.subckt vco en outp outn vcm vbf vtg vbcn vgx vbp vbpc vbpf vbn vdd vss

* INTEGRATOR A (OUTPUT NODE)
xga bp bn outp outn vbf vtg vbcn vss gm k=1 ; unit gm, as in the filter
xla outp outn outp outn vcm vbp vbpc vbpf vbn vdd vss load k=1.6 ; unit load plus the linear part and the pair of the regulator
xca1 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44 ; four units a half, anti-parallel halves; unit side from the node's capacitance budget
xca2 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44
xca3 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44
xca4 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44
xca5 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44 ; plates swapped, the other half
xca6 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44
xca7 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44
xca8 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44

* INTEGRATOR B, INVERTING
xgb outp outn bn bp vbf vtg vbcn vss gm k=1 ; unit gm, outputs swapped for the loop sign
xlb bp bn bp bn vcm vbp vbpc vbpf vbn vdd vss load k=1 ; unit load
xcb1 bp bn sky130_fd_pr__cap_mim_m3_1 w=9.82 l=9.82 ; four units a half, anti-parallel halves
xcb2 bp bn sky130_fd_pr__cap_mim_m3_1 w=9.82 l=9.82
xcb3 bp bn sky130_fd_pr__cap_mim_m3_1 w=9.82 l=9.82
xcb4 bp bn sky130_fd_pr__cap_mim_m3_1 w=9.82 l=9.82
xcb5 bn bp sky130_fd_pr__cap_mim_m3_1 w=9.82 l=9.82 ; plates swapped, the other half
xcb6 bn bp sky130_fd_pr__cap_mim_m3_1 w=9.82 l=9.82
xcb7 bn bp sky130_fd_pr__cap_mim_m3_1 w=9.82 l=9.82
xcb8 bn bp sky130_fd_pr__cap_mim_m3_1 w=9.82 l=9.82

* AMPLITUDE REGULATOR
xgnl outp outn vbf vtg vbcn vgx vss gnl

* ENABLE: NODES SHORTED WHILE LOW
xi1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)} ; minimum inverter
xi1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.29*0.5} as={0.29*0.5} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)} ; minimum inverter
xsa outp enb outn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)} ; shorts the node pair while en is low, well below the Gnl resistance
xsb bp enb bn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)} ; shorts the node pair while en is low, well below the Gnl resistance

* START KICK, DELAYED PAST THE SWITCH TURN-OFF
* Long-channel inverters delay the kick by about a nanosecond, so the shorting switches are already off.
xi2p end enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} ; long channel for delay
xi2n end enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} ; long channel for delay
xi3p endb end vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} ; long channel for delay
xi3n endb end vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} ; long channel for delay
xck1 end outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF kick, about 35 mV on the node
xck2 endb outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; complementary kick
.ends vco
