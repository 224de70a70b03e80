ESTAL output noise: whole circuit locked, then .noise at the locked state

* SUPPLY AND REFERENCES
* ramp = 0 starts supply and enable high, for the operating point taken after the lock
.param ramp=1 vlock=0
.ic v(xdut.vtune)={vlock} v(xdut.xlpf.mid)={vlock}
vsup vdd 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
ibias vdd ibias 10u
rbias vdd ibias 10meg
ven enx 0 pwl(0 {vdd*(1-ramp)} 2u {vdd*(1-ramp)} 2.001u {vdd})
ren enx en 100
vref refx 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rref refx refclk 100

* MIXER-LIKE SOURCE
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
rsp sp inp 1k
rsn sn inn 1k
csp inp 0 1p
csn inn 0 1p

* DEVICE UNDER TEST AND VGA INPUT
xdut vdd 0 inp inn outp outn vcm refclk ibias en estal
cvp outp 0 0.5p
cvn outn 0 0.5p

.control
save v(xdut.vtune)
tran 2.5n 14u 0 2.5n
meas tran vtune_lock avg v(xdut.vtune) from=13u to=14u
alterparam vlock = $&vtune_lock
alterparam ramp = 0
reset
* The operating point starts from the lock value (optran, as in the tuned bench). Devices are silent
* in transient, so this is the filter's noise about the locked state without the loop's switching.
optran 0 0 0 2.5n 1u 0
noise v(outp,outn) vsp dec 20 100k 10meg
setplot noise1
let density = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.txt density
.endc
.end
