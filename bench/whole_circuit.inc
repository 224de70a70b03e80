* The top cell is included, not listed, so that the drawn core inside it is simulated extracted.
.include $ROOT/cells/estal.spice

* SUPPLY AND REFERENCES
* ramp = 0 starts supply and enable high, for an operating point taken after a lock
.param ramp=1
vsup vdd 0 pwl(0 {vdd*(1-ramp)} 0.5u {vdd})
ibias vdd ibias 10u
rbias vdd ibias 10meg
ven enx 0 pwl(0 {vdd*(1-ramp)} 2u {vdd*(1-ramp)} 2.001u {vdd})
ren enx en 100
vref refx 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rref refx refclk 100

* MIXER-LIKE SOURCE IMPEDANCE, DRIVEN FROM SP AND SN BY EACH BENCH
rsp sp inp 1k
rsn sn inn 1k
csp inp 0 1p
csn inn 0 1p

* DEVICE UNDER TEST AND VGA INPUT
xdut vdd 0 inp inn outp outn vcm refclk ibias en estal
cvp outp 0 0.5p
cvn outn 0 0.5p
