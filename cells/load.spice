.subckt load outp outn senp senn vcm vbp vbpc vbpf vbn vdd vss k=1

* PFET LOADS
xm1 y1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={64*k} l=2 ad={0.29*64*k} as={0.29*64*k} pd={2*(64*k+0.29)} ps={2*(64*k+0.29)} ; lvt and L=2 for headroom at 1.62 V and low flicker noise
xm2 y2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={64*k} l=2 ad={0.29*64*k} as={0.29*64*k} pd={2*(64*k+0.29)} ps={2*(64*k+0.29)} ; matches xm1
xm3 outp vbpc y1 vdd sky130_fd_pr__pfet_01v8_lvt w={32*k} l=1 ad={0.29*32*k} as={0.29*32*k} pd={2*(32*k+0.29)} ps={2*(32*k+0.29)} ; lvt cascode, half the load width
xm4 outn vbpc y2 vdd sky130_fd_pr__pfet_01v8_lvt w={32*k} l=1 ad={0.29*32*k} as={0.29*32*k} pd={2*(32*k+0.29)} ps={2*(32*k+0.29)} ; matches xm3

* CMFB SINKS
xm5 outp cmg vss vss sky130_fd_pr__nfet_01v8 w={4*k} l=2 ad={0.29*4*k} as={0.29*4*k} pd={2*(4*k+0.29)} ps={2*(4*k+0.29)} ; sinks the 20% excess of the loads, L=2 for output resistance
xm6 outn cmg vss vss sky130_fd_pr__nfet_01v8 w={4*k} l=2 ad={0.29*4*k} as={0.29*4*k} pd={2*(4*k+0.29)} ps={2*(4*k+0.29)} ; matches xm5

* CMFB AMPLIFIER
xm7 vdd senp t1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)} ; sense device, gate only on the output
xm8 cmg vcm t1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)} ; reference side of the pair
xm9 vdd senn t2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)} ; matches xm7
xm10 cmg vcm t2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)} ; matches xm8
xm11 t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)} ; 5 uA tail, half the vbn unit
xm12 t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)} ; matches xm11
xm13 cmg vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)} ; 5 uA source at the sink gate, balances the reference devices

* MILLER CAPACITORS
xc1 outp cmg sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; Miller capacitor, 0.2 pF, also part of the node capacitance
xc2 outn cmg sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; matches xc1
.ends load
