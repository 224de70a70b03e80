ESTAL third harmonic: whole circuit locked, 200 mVppd differential at 2 MHz

* From the operating point with the supply up and en low; the power-up is the system bench's.
.param ramp=0 t_en=0.3u
.include whole_circuit.inc

* MIXER-LIKE SOURCE, 100 MV PEAK DIFFERENTIAL
vsp sp vcm sin(0 50m 2meg)
vsn sn vcm sin(0 -50m 2meg)

.option klu

.control
save v(outp) v(outn) v(xdut.vtune)
tran 2.5n 6.3u 0 2.5n
let out = v(outp) - v(outn)
let vtune = v(xdut.vtune)
set wr_singlescale
set wr_vecnames
wrdata hd3.txt out vtune
.endc
.end
