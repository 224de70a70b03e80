ESTAL third harmonic: whole circuit locked, 200 mVppd differential at 2 MHz

* From the operating point with the supply up and en low; the power-up is the system bench's.
.param ramp=0 t_en=0.3u
.include whole_circuit.inc

* DEVICE UNDER TEST, WITHOUT THE LOCK DETECTOR, WHOSE INPUT LOAD STAYS
xdut vdd 0 inip inin outip outin inqp inqn outqp outqn vcm refclk ibias en vcoclk analog
cdet vcoclk 0 5f

* MIXER-LIKE SOURCES, 100 MV PEAK DIFFERENTIAL, Q A QUARTER PERIOD LATER
vip srcip vcm sin(0 50m 2meg)
vin srcin vcm sin(0 -50m 2meg)
vqp srcqp vcm sin(0 50m 2meg 0 0 90)
vqn srcqn vcm sin(0 -50m 2meg 0 0 90)

.option klu

* 4.8 us: the acquisition mode has vtune within 1% of its final value some 3 us after enable at every
* corner; HD3 is read over the last microsecond, two periods of the tone.
.control
save v(outip) v(outin) v(outqp) v(outqn) v(xdut.xmaster.vtune)
tran 2.5n 4.8u 0 2.5n
let out_i = v(outip) - v(outin)
let out_q = v(outqp) - v(outqn)
let vtune = v(xdut.xmaster.vtune)
set wr_singlescale
set wr_vecnames
wrdata hd3.txt out_i out_q vtune
.endc
.end
