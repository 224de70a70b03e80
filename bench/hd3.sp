ESTAL third harmonic: whole circuit locked, 200 mVppd differential at 2 MHz

* From the operating point with the supply up and en low; the power-up is the system bench's.
.param ramp=0 t_en=0.3u
.include whole_circuit.inc

* MIXER-LIKE SOURCE, 100 MV PEAK DIFFERENTIAL
vsp sp vcm sin(0 50m 2meg)
vsn sn vcm sin(0 -50m 2meg)

.option klu

* 4.8 us: the acquisition mode has vtune within 1% of its final value some 3 us after enable at every
* corner; HD3 is read over the last microsecond, two periods of the tone.
.control
save v(outp) v(outn) v(xdut.vtune)
tran 2.5n 4.8u 0 2.5n
let out = v(outp) - v(outn)
let vtune = v(xdut.vtune)
set wr_singlescale
set wr_vecnames
wrdata hd3.txt out vtune
.endc
.end
