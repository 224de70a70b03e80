ESTAL tuned filter: whole circuit locked by transient, cutoff and attenuation from its output tones

* From the operating point with the supply up and en low; the power-up is the system bench's.
.param ramp=0 t_en=0.3u
.include whole_circuit.inc

* MIXER-LIKE SOURCE: IN-BAND TONE, TONES STRADDLING THE CUTOFF AND ONE AT 20 MHZ
* On a 0.5 MHz grid with no two tones summing to another (TUNED_TONES in estal/figures.py)
vp1 a1 vcm sin(0 10m 1meg)
vp2 a2 a1 sin(0 10m 8.5meg)
vp3 a3 a2 sin(0 10m 9.5meg)
vp4 a4 a3 sin(0 10m 11meg)
vp5 a5 a4 sin(0 10m 12meg)
vp6 sp a5 sin(0 10m 20meg)
vn1 b1 vcm sin(0 -10m 1meg)
vn2 b2 b1 sin(0 -10m 8.5meg)
vn3 b3 b2 sin(0 -10m 9.5meg)
vn4 b4 b3 sin(0 -10m 11meg)
vn5 b5 b4 sin(0 -10m 12meg)
vn6 sn b5 sin(0 -10m 20meg)

.option klu

* 6.8 us: with the acquisition mode for the first 32 VCO edges, the phase of the 34 runs at ss_cold
* and ss_hot (nominal and 16 samples each) spread over at most 2.8 ns in the window of 4.8 to 6.8 us,
* against the 5 ns that locked allows, and at most 3.8 ns in the window that ends at 6.3 us
* (doc/failures.rst, entry 30). The last 2 us are read.

.control
save v(xdut.vtune) v(refclk) v(xdut.vcoclk) v(outp) v(outn)
tran 2.5n 6.8u 0 2.5n
meas tran vtune_lock avg v(xdut.vtune) from=5.8u to=6.8u
set lock_value = $&vtune_lock
let vtune = v(xdut.vtune)
let ref = v(refclk)
let clk = v(xdut.vcoclk)
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata tuned_lock.txt vtune ref clk out

.endc
.end
