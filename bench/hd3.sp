ESTAL third harmonic: whole circuit locked, 200 mVppd differential at 2 MHz

.include whole_circuit.inc

* MIXER-LIKE SOURCE, 100 MV PEAK DIFFERENTIAL
vsp sp vcm sin(0 50m 2meg)
vsn sn vcm sin(0 -50m 2meg)

.option klu

.control
save v(outp) v(outn) v(xdut.vtune)
tran 2.5n 8u 0 2.5n
let out = v(outp) - v(outn)
let vtune = v(xdut.vtune)
linearize out vtune
set wr_singlescale
set wr_vecnames
wrdata hd3.txt out vtune
.endc
.end
