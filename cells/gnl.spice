.subckt gnl outp outn vbf vtg vbcn vss

* LINEAR PART, 0.3 OF THE UNIT GM
xlin outp outn outn outp vbf vtg vbcn vss gm k=0.3 ; smallest gm whose degeneration device meets the minimum width

* CROSS-COUPLED PAIR
xm5 outn outp sc vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad={0.29*16} as={0.29*16} pd={2*(16+0.29)} ps={2*(16+0.29)} ; wide so the pair stays in weak inversion at 90 uA tails
xm6 outp outn sc vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad={0.29*16} as={0.29*16} pd={2*(16+0.29)} ps={2*(16+0.29)} ; matches xm5

* FIXED PLUS TUNED TAIL
xm7 sc vbf vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad={0.29*1.5} as={0.29*1.5} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)} ; about 2 uA fixed share keeps the VCO alive at the floor current
xm8 sc vtg vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad={0.29*3} as={0.29*3} pd={2*(3+0.29)} ps={2*(3+0.29)} ; tuned share, 3/16 of a unit tail
.ends gnl
