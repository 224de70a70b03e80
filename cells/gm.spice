.subckt gm inp inn outp outn vbf vtg vbcn vss k=1

* INPUT PAIR AND DEGENERATION
xm1 d1 inp s1 vss sky130_fd_pr__nfet_01v8 w={24*k} l=1 ad={0.29*24*k} as={0.29*24*k} pd={2*(24*k+0.29)} ps={2*(24*k+0.29)} ; moderate inversion at the lock current; four times the area of W 12 L 0.5, which set most of the Gm spread with the degeneration
xm2 d2 inn s2 vss sky130_fd_pr__nfet_01v8 w={24*k} l=1 ad={0.29*24*k} as={0.29*24*k} pd={2*(24*k+0.29)} ps={2*(24*k+0.29)} ; matches xm1
xm3 s1 inp s2 vss sky130_fd_pr__nfet_01v8 w={8*k} l=1 ad={0.29*8*k} as={0.29*8*k} pd={2*(8*k+0.29)} ps={2*(8*k+0.29)} ; a third of xm1, near the null of the third-order term; four times the area of W 4 L 0.5 for matching
xm4 s2 inn s1 vss sky130_fd_pr__nfet_01v8 w={8*k} l=1 ad={0.29*8*k} as={0.29*8*k} pd={2*(8*k+0.29)} ps={2*(8*k+0.29)} ; matches xm3

* CASCODES
xm5 outn vbcn d1 vss sky130_fd_pr__nfet_01v8 w={8*k} l=0.25 ad={0.29*8*k} as={0.29*8*k} pd={2*(8*k+0.29)} ps={2*(8*k+0.29)} ; short, keeps the drain pole above 1 GHz
xm6 outp vbcn d2 vss sky130_fd_pr__nfet_01v8 w={8*k} l=0.25 ad={0.29*8*k} as={0.29*8*k} pd={2*(8*k+0.29)} ps={2*(8*k+0.29)} ; matches xm5

* FIXED AND TUNED TAILS
xm7 s1 vbf vss vss sky130_fd_pr__nfet_01v8 w={2*k} l=1 ad={0.29*2*k} as={0.29*2*k} pd={2*(2*k+0.29)} ps={2*(2*k+0.29)} ; 5 uA floor from vbf
xm8 s2 vbf vss vss sky130_fd_pr__nfet_01v8 w={2*k} l=1 ad={0.29*2*k} as={0.29*2*k} pd={2*(2*k+0.29)} ps={2*(2*k+0.29)} ; matches xm7
xm9 s1 vtg vss vss sky130_fd_pr__nfet_01v8 w={64*k} l=2 ad={0.29*64*k} as={0.29*64*k} pd={2*(64*k+0.29)} ps={2*(64*k+0.29)} ; matches the vtg diode; four times the area of W 32 L 1 for matching, Vdsat about 0.1 V at 35 uA
xm10 s2 vtg vss vss sky130_fd_pr__nfet_01v8 w={64*k} l=2 ad={0.29*64*k} as={0.29*64*k} pd={2*(64*k+0.29)} ps={2*(64*k+0.29)} ; matches xm9

* PHASE LEAD ACROSS THE DEGENERATION
* The input pair's gate capacitance at four times the area delays the Gm by about 0.45 deg at 10 MHz.
* This capacitor, about 85 fF per unit k, gives a phase lead that cancels it.
xc1 s1 s2 sky130_fd_pr__cap_mim_m3_1 w={6.4*sqrt(k)} l={6.4*sqrt(k)}
.ends gm
