.subckt load outp outn senp senn vcm vbp vbpc vbpf vbn vdd vss k=1
xm7 vdd senp t1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 vdd senn t2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends load

.subckt leapfrog n2p n2n outp outn vcm vbp vbpc vbpf vbn vdd vss
xl2 n2p n2n n2p n2n vcm vbp vbpc vbpf vbn vdd vss load k=1.875
xl3 n3p n3n n3p n3n vcm vbp vbpc vbpf vbn vdd vss load k=2.052
xl6 outp outn outp outn vcm vbp vbpc vbpf vbn vdd vss load k=2
.ends leapfrog

.subckt channels n2ip n2in outip outin n2qp n2qn outqp outqn vcm vbp vbpc vbpf vbn vdd vss
xleapi n2ip n2in outip outin vcm vbp vbpc vbpf vbn vdd vss leapfrog
xleapq n2qp n2qn outqp outqn vcm vbp vbpc vbpf vbn vdd vss leapfrog
.ends channels

.subckt core n1ip n1in vcop vcon vcm vdd vss
X11 vdd n1ip xint1i_xl1_t1 vss sky130_fd_pr__nfet_01v8 ad=0.3 as=0.3 pd=2.3 ps=2.3 w=2 l=1
X12 xint1i_xl1_t2 n1in vdd vss sky130_fd_pr__nfet_01v8 ad=0.3 as=0.3 pd=2.3 ps=2.3 w=2 l=1
X13 xint1i_xl1_cmg vcm xint1i_xl1_t1 vss sky130_fd_pr__nfet_01v8 ad=0.3 as=0.3 pd=2.3 ps=2.3 w=2 l=1
X21 vdd vcop xvco_xla_t1 vss sky130_fd_pr__nfet_01v8 ad=0.3 as=0.3 pd=2.3 ps=2.3 w=2 l=1
X22 vdd vcon xvco_xla_t2 vss sky130_fd_pr__nfet_01v8 ad=0.3 as=0.3 pd=2.3 ps=2.3 w=2 l=1
X31 vdd xvco_bp xvco_xlb_t1 vss sky130_fd_pr__nfet_01v8 ad=0.3 as=0.3 pd=2.3 ps=2.3 w=2 l=1
X32 vdd xvco_bn xvco_xlb_t2 vss sky130_fd_pr__nfet_01v8 ad=0.3 as=0.3 pd=2.3 ps=2.3 w=2 l=1
X41 vcop xvco_xla_cmg sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw1 n1ip xvco_bp 1e-16
.ends core
