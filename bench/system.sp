ESTAL whole circuit from supply ramp and enable

.param ramp=1 t_en=2u
.include whole_circuit.inc

* THE WHOLE IP WITH BOTH CHANNELS AND THE LOCK DETECTOR
xdut vdd 0 inip inin outip outin inqp inqn outqp outqn vcm refclk ibias en locked estal

* MIXER-LIKE SOURCES: IN-BAND TONE AND TONES STRADDLING THE CUTOFF
* On a 0.5 MHz grid with no two tones summing to another (TONES in estal/figures.py); the Q channel
* gets the same tones a quarter period later, as from a quadrature mixer.
vip1 ai1 vcm sin(0 10m 1meg)
vip2 ai2 ai1 sin(0 10m 8.5meg)
vip3 ai3 ai2 sin(0 10m 9.5meg)
vip4 ai4 ai3 sin(0 10m 11meg)
vip5 srcip ai4 sin(0 10m 12meg)
vin1 bi1 vcm sin(0 -10m 1meg)
vin2 bi2 bi1 sin(0 -10m 8.5meg)
vin3 bi3 bi2 sin(0 -10m 9.5meg)
vin4 bi4 bi3 sin(0 -10m 11meg)
vin5 srcin bi4 sin(0 -10m 12meg)
vqp1 aq1 vcm sin(0 10m 1meg 0 0 90)
vqp2 aq2 aq1 sin(0 10m 8.5meg 0 0 90)
vqp3 aq3 aq2 sin(0 10m 9.5meg 0 0 90)
vqp4 aq4 aq3 sin(0 10m 11meg 0 0 90)
vqp5 srcqp aq4 sin(0 10m 12meg 0 0 90)
vqn1 bq1 vcm sin(0 -10m 1meg 0 0 90)
vqn2 bq2 bq1 sin(0 -10m 8.5meg 0 0 90)
vqn3 bq3 bq2 sin(0 -10m 9.5meg 0 0 90)
vqn4 bq4 bq3 sin(0 -10m 11meg 0 0 90)
vqn5 srcqn bq4 sin(0 -10m 12meg 0 0 90)

* KLU cuts the time of this transient by a fifth. The loop settles some 2 to 3 us after en at 2 us
* (detector armed on the 8th VCO edge, acquisition mode up to the 32nd), and the detector raises
* locked at the end of its second good window of 6.4 us: 13.3 us after en at tt, ss_cold and
* ff_cold, where the first window is good, and 19.7 us at ss_hot, where the VCO's slow start leaves
* the first window short. The run stops once locked is high, or 20.5 us after en (the 20 us lock
* time and a margin), and the tones are read over its last 2 us. 1.5 V lies above half of the highest
* supply and below the lowest.
.option klu

.control
save v(xdut.xanalog.xmaster.vtune) v(en) v(xdut.xanalog.xmaster.vcop) v(xdut.xanalog.xmaster.vcon) v(refclk) v(xdut.vcoclk) v(outip) v(outin) v(outqp) v(outqn) i(vsup) v(locked)
stop when v(locked) > 1.5
tran 2.5n 22.5u 0 2.5n
let vtune = v(xdut.xanalog.xmaster.vtune)
let enable = v(en)
let vco = v(xdut.xanalog.xmaster.vcop) - v(xdut.xanalog.xmaster.vcon)
let ref = v(refclk)
let clk = v(xdut.vcoclk)
let out_i = v(outip) - v(outin)
let out_q = v(outqp) - v(outqn)
let idd = -i(vsup)
let lock = v(locked)
set wr_singlescale
set wr_vecnames
wrdata system.txt vtune enable vco ref clk out_i out_q idd lock
.endc
.end
