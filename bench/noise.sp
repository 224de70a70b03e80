ESTAL output noise: whole circuit locked, then .noise at the locked state

.include whole_circuit.inc
.param vlock=0
.ic v(xdut.vtune)={vlock} v(xdut.xlpf.mid)={vlock}

* MIXER-LIKE SOURCE
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5

.control
save v(xdut.vtune)
tran 2.5n 7.5u 0 2.5n
meas tran vtune_lock avg v(xdut.vtune) from=6.5u to=7.5u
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
