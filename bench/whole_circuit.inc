* The top cell is included, not listed, so that the drawn core inside it is simulated extracted.
* The lock detector's cell is included too, because signoff resolves $ROOT and copies the compiled
* detector (make cosim) into the run folder only for included files, not for listed cells.
.include $ROOT/cells/estal.spice
.include $ROOT/cells/lock_det.spice

* With any XSPICE device in the circuit, ngspice cuts trtol from 7 to 1 for every device, which made
* bench system three times slower. xtrtol keeps the default of 7, under which the analog blocks were
* run before the detector joined them.
.control
set xtrtol=7
.endc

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
xdut vdd 0 inp inn outp outn vcm refclk ibias en locked estal
cvp outp 0 0.5p
cvn outn 0 0.5p
