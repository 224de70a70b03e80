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
.include reference.inc

* MIXER-LIKE SOURCE IMPEDANCE, DRIVEN FROM SP AND SN BY EACH BENCH
rsp sp inp 1k
rsn sn inn 1k
csp inp 0 1p
csn inn 0 1p

* DEVICE UNDER TEST AND VGA INPUT
xdut vdd 0 inp inn outp outn vcm refclk ibias en estal
cvp outp 0 0.5p
cvn outn 0 0.5p
