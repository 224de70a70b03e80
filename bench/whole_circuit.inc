* The top cell is included, not listed, so that the drawn core inside it is simulated extracted.
.include $ROOT/cells/estal.spice

* SUPPLY AND REFERENCES
* Each bench sets ramp and t_en. ramp = 1: the supply ramps up in 0.5 us and en rises at t_en, 2 us
* (power-up, bench system). ramp = 0: the supply is up from the operating point, en low, and en
* rises at t_en (benches that read the loop and the filter from enable, not from power-up).
vsup vdd 0 pwl(0 {vdd*(1-ramp)} 0.5u {vdd})
ibias vdd ibias 10u
rbias vdd ibias 10meg
ven enx 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
ren enx en 100
* The reference is a 10 MHz sine squared by two kit inverters, as a crystal oscillator's output
* is: real edges of 0.1 to 0.3 ns, with none of the breakpoints at each corner of a pulse source,
* which cost the whole circuit an eighth of its time steps.
vref refs 0 sin({vdd/2} {vdd/2} 10meg 0 0 -90)
xrefbuf refs refx vdd 0 clock_squarer
rref refx refclk 100
.subckt clock_squarer a y vdd vss
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends clock_squarer

* MIXER-LIKE SOURCE IMPEDANCE, DRIVEN FROM SP AND SN BY EACH BENCH
rsp sp inp 1k
rsn sn inn 1k
csp inp 0 1p
csn inn 0 1p

* DEVICE UNDER TEST AND VGA INPUT
xdut vdd 0 inp inn outp outn vcm refclk ibias en estal
cvp outp 0 0.5p
cvn outn 0 0.5p
