ESTAL third harmonic: whole circuit locked, 200 mVppd differential at 2 MHz

* SUPPLY AND REFERENCES
vsup vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias 10u
rbias vdd ibias 10meg
ven enx 0 pwl(0 0 2u 0 2.001u {vdd})
ren enx en 100
vref refx 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rref refx refclk 100

* MIXER-LIKE SOURCE, 100 MV PEAK DIFFERENTIAL
vsp sp vcm sin(0 50m 2meg)
vsn sn vcm sin(0 -50m 2meg)
rsp sp inp 1k
rsn sn inn 1k
csp inp 0 1p
csn inn 0 1p

* DEVICE UNDER TEST AND VGA INPUT
xdut vdd 0 inp inn outp outn vcm refclk ibias en estal
cvp outp 0 0.5p
cvn outn 0 0.5p

.control
save v(outp) v(outn) v(xdut.vtune)
tran 2.5n 16u 0 2.5n
let out = v(outp) - v(outn)
let vtune = v(xdut.vtune)
linearize out vtune
set wr_singlescale
set wr_vecnames
wrdata hd3.txt out vtune
.endc
.end
