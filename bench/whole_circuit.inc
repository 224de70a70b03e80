* The top cells are included, not listed, so that the drawn core inside them is simulated extracted.
* The lock detector's cell is included too, because signoff resolves $ROOT and copies the compiled
* detector (make cosim) into the run folder only for included files, not for listed cells. Each bench
* places the device under test: estal, or analog where the detector takes no part.
.include $ROOT/cells/master.spice
.include $ROOT/cells/channels.spice
.include $ROOT/cells/analog.spice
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

* MIXER-LIKE SOURCE IMPEDANCES, DRIVEN FROM SRCIP, SRCIN, SRCQP AND SRCQN BY EACH BENCH
rsip srcip inip 1k
rsin srcin inin 1k
csip inip 0 1p
csin inin 0 1p
rsqp srcqp inqp 1k
rsqn srcqn inqn 1k
csqp inqp 0 1p
csqn inqn 0 1p

* VGA INPUTS
cvip outip 0 0.5p
cvin outin 0 0.5p
cvqp outqp 0 0.5p
cvqn outqn 0 0.5p
