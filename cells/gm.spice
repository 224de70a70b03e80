.subckt gm inp inn outp outn vbf vtg vbcn vss k=1

* INPUT PAIR AND DEGENERATION
xm1 d1 inp s1 vss sky130_fd_pr__nfet_01v8 w={12*k} l=0.5 ad={0.29*12*k} as={0.29*12*k} pd={2*(12*k+0.29)} ps={2*(12*k+0.29)} ; moderate inversion at the lock current, twice the area of the first cut (W 6) for flicker
xm2 d2 inn s2 vss sky130_fd_pr__nfet_01v8 w={12*k} l=0.5 ad={0.29*12*k} as={0.29*12*k} pd={2*(12*k+0.29)} ps={2*(12*k+0.29)} ; matches xm1
xm3 s1 inp s2 vss sky130_fd_pr__nfet_01v8 w={4*k} l=0.5 ad={0.29*4*k} as={0.29*4*k} pd={2*(4*k+0.29)} ps={2*(4*k+0.29)} ; a third of xm1, near the null of the third-order term
xm4 s2 inn s1 vss sky130_fd_pr__nfet_01v8 w={4*k} l=0.5 ad={0.29*4*k} as={0.29*4*k} pd={2*(4*k+0.29)} ps={2*(4*k+0.29)} ; matches xm3

* CASCODES
xm5 outn vbcn d1 vss sky130_fd_pr__nfet_01v8 w={8*k} l=0.25 ad={0.29*8*k} as={0.29*8*k} pd={2*(8*k+0.29)} ps={2*(8*k+0.29)} ; short, keeps the drain pole above 1 GHz
xm6 outp vbcn d2 vss sky130_fd_pr__nfet_01v8 w={8*k} l=0.25 ad={0.29*8*k} as={0.29*8*k} pd={2*(8*k+0.29)} ps={2*(8*k+0.29)} ; matches xm5

* FIXED AND TUNED TAILS
xm7 s1 vbf vss vss sky130_fd_pr__nfet_01v8 w={2*k} l=1 ad={0.29*2*k} as={0.29*2*k} pd={2*(2*k+0.29)} ps={2*(2*k+0.29)} ; 5 uA floor from vbf
xm8 s2 vbf vss vss sky130_fd_pr__nfet_01v8 w={2*k} l=1 ad={0.29*2*k} as={0.29*2*k} pd={2*(2*k+0.29)} ps={2*(2*k+0.29)} ; matches xm7
xm9 s1 vtg vss vss sky130_fd_pr__nfet_01v8 w={32*k} l=1 ad={0.29*32*k} as={0.29*32*k} pd={2*(32*k+0.29)} ps={2*(32*k+0.29)} ; twice the vtg diode; L 1 for flicker, Vdsat about 0.1 V at 35 uA
xm10 s2 vtg vss vss sky130_fd_pr__nfet_01v8 w={32*k} l=1 ad={0.29*32*k} as={0.29*32*k} pd={2*(32*k+0.29)} ps={2*(32*k+0.29)} ; matches xm9
.ends gm
