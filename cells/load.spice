.subckt load outp outn senp senn vcm vbp vbpc vbpf vbn vdd vss k=1 miller=10

* PFET LOADS
xm1 y1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={240*k} l=2 ad={0.29*240*k} as={0.29*240*k} pd={2*(240*k+0.29)} ps={2*(240*k+0.29)} ; Vdsat under 0.15 V at the ss_hot lock current
xm2 y2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={240*k} l=2 ad={0.29*240*k} as={0.29*240*k} pd={2*(240*k+0.29)} ps={2*(240*k+0.29)} ; matches xm1
xm3 outp vbpc y1 vdd sky130_fd_pr__pfet_01v8_lvt w={160*k} l=1 ad={0.29*160*k} as={0.29*160*k} pd={2*(160*k+0.29)} ps={2*(160*k+0.29)} ; L 1 for output resistance, Vdsat under 0.12 V
xm4 outn vbpc y2 vdd sky130_fd_pr__pfet_01v8_lvt w={160*k} l=1 ad={0.29*160*k} as={0.29*160*k} pd={2*(160*k+0.29)} ps={2*(160*k+0.29)} ; matches xm3

* CMFB SINKS
xm5 outp cmg vss vss sky130_fd_pr__nfet_01v8 w={8*k} l=4 ad={0.29*8*k} as={0.29*8*k} pd={2*(8*k+0.29)} ps={2*(8*k+0.29)} ; sinks the 20% excess of the loads, long for flicker
xm6 outn cmg vss vss sky130_fd_pr__nfet_01v8 w={8*k} l=4 ad={0.29*8*k} as={0.29*8*k} pd={2*(8*k+0.29)} ps={2*(8*k+0.29)} ; matches xm5

* CMFB AMPLIFIER
xm7 vdd senp t1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sense device, gate only on the output
xm8 cmg vcm t1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reference side of the pair
xm9 vdd senn t2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xm7
xm10 cmg vcm t2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xm8
xm11 t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 uA tail, half the vbn unit
xm12 t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xm11
xm13 cmg vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA source at the sink gate, balances the reference devices

* MILLER CAPACITORS
xc1 outp cmg sky130_fd_pr__cap_mim_m3_1 w={miller} l={miller} ; Miller capacitor, 0.2 pF at side 10, also part of the node capacitance
xc2 outn cmg sky130_fd_pr__cap_mim_m3_1 w={miller} l={miller} ; matches xc1
.ends load
