.subckt gm inp inn outp outn vbf vtg vbcn vss k=1

* INPUT PAIR AND DEGENERATION
xm1 d1 inp s1 vss sky130_fd_pr__nfet_01v8 w={6*k} l=0.5 ad={0.29*6*k} as={0.29*6*k} pd={2*(6*k+0.29)} ps={2*(6*k+0.29)} ; W/L 12 for about 0.16 V overdrive at 50 uA, linear range
xm2 d2 inn s2 vss sky130_fd_pr__nfet_01v8 w={6*k} l=0.5 ad={0.29*6*k} as={0.29*6*k} pd={2*(6*k+0.29)} ps={2*(6*k+0.29)} ; matches xm1
xm3 s1 inp s2 vss sky130_fd_pr__nfet_01v8 w={1.5*k} l=0.5 ad={0.29*1.5*k} as={0.29*1.5*k} pd={2*(1.5*k+0.29)} ps={2*(1.5*k+0.29)} ; a quarter of xm1 sets the degeneration, Gm about 100 uS a unit
xm4 s2 inn s1 vss sky130_fd_pr__nfet_01v8 w={1.5*k} l=0.5 ad={0.29*1.5*k} as={0.29*1.5*k} pd={2*(1.5*k+0.29)} ps={2*(1.5*k+0.29)} ; matches xm3

* CASCODES
xm5 outn vbcn d1 vss sky130_fd_pr__nfet_01v8 w={4*k} l=0.25 ad={0.29*4*k} as={0.29*4*k} pd={2*(4*k+0.29)} ps={2*(4*k+0.29)} ; short cascode keeps the drain pole above 1 GHz
xm6 outp vbcn d2 vss sky130_fd_pr__nfet_01v8 w={4*k} l=0.25 ad={0.29*4*k} as={0.29*4*k} pd={2*(4*k+0.29)} ps={2*(4*k+0.29)} ; matches xm5

* FIXED AND TUNED TAILS
xm7 s1 vbf vss vss sky130_fd_pr__nfet_01v8 w={2*k} l=1 ad={0.29*2*k} as={0.29*2*k} pd={2*(2*k+0.29)} ps={2*(2*k+0.29)} ; 5 uA fixed floor from vbf, L=1 for output resistance
xm8 s2 vbf vss vss sky130_fd_pr__nfet_01v8 w={2*k} l=1 ad={0.29*2*k} as={0.29*2*k} pd={2*(2*k+0.29)} ps={2*(2*k+0.29)} ; matches xm7
xm9 s1 vtg vss vss sky130_fd_pr__nfet_01v8 w={16*k} l=0.5 ad={0.29*16*k} as={0.29*16*k} pd={2*(16*k+0.29)} ps={2*(16*k+0.29)} ; twice the vtg diode, under 0.15 V saturation voltage at 90 uA
xm10 s2 vtg vss vss sky130_fd_pr__nfet_01v8 w={16*k} l=0.5 ad={0.29*16*k} as={0.29*16*k} pd={2*(16*k+0.29)} ps={2*(16*k+0.29)} ; matches xm9
.ends gm
