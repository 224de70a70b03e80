ESTAL whole circuit from supply ramp and enable

.param ramp=1 t_en=2u
.include whole_circuit.inc

* MIXER-LIKE SOURCE: IN-BAND TONE AND TONES STRADDLING THE CUTOFF
* On a 0.5 MHz grid with no two tones summing to another (TONES in estal/figures.py)
vp1 a1 vcm sin(0 10m 1meg)
vp2 a2 a1 sin(0 10m 8.5meg)
vp3 a3 a2 sin(0 10m 9.5meg)
vp4 a4 a3 sin(0 10m 11meg)
vp5 sp a4 sin(0 10m 12meg)
vn1 b1 vcm sin(0 -10m 1meg)
vn2 b2 b1 sin(0 -10m 8.5meg)
vn3 b3 b2 sin(0 -10m 9.5meg)
vn4 b4 b3 sin(0 -10m 11meg)
vn5 sn b4 sin(0 -10m 12meg)

* KLU cuts the time of this transient by a fifth. The loop settles some 2 us after en at 2 us
* (acquisition mode for its first 32 VCO edges), and the detector raises locked at the end of its
* second good window of 6.4 us: 13.3 us after en at tt and ff_cold, where the first window is good,
* and 19.7 us at ss_cold, where the VCO's slow start leaves the first window two counts short. The
* run stops once locked is high, or 20.5 us after en (the 20 us lock time and a margin), and the
* tones are read over its last 2 us. 1.5 V lies above half of the highest supply and below the lowest.
.option klu

.control
save v(xdut.vtune) v(en) v(xdut.vcop) v(xdut.vcon) v(refclk) v(xdut.vcoclk) v(outp) v(outn) i(vsup) v(locked)
stop when v(locked) > 1.5
tran 2.5n 22.5u 0 2.5n
let vtune = v(xdut.vtune)
let enable = v(en)
let vco = v(xdut.vcop) - v(xdut.vcon)
let ref = v(refclk)
let clk = v(xdut.vcoclk)
let out = v(outp) - v(outn)
let idd = -i(vsup)
let lock = v(locked)
set wr_singlescale
set wr_vecnames
wrdata system.txt vtune enable vco ref clk out idd lock
.endc
.end
