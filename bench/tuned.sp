ESTAL tuned filter: whole circuit locked by transient, then .ac at the locked state

.include whole_circuit.inc
.param vlock=0
.ic v(xdut.vtune)={vlock} v(xdut.xlpf.mid)={vlock}

* MIXER-LIKE SOURCE: IN-BAND TONE, TONES STRADDLING THE CUTOFF AND ONE AT 20 MHZ
* On a 0.5 MHz grid with no two tones summing to another (TUNED_TONES in estal/figures.py)
vp1 a1 vcm sin(0 10m 1meg)
vp2 a2 a1 sin(0 10m 8.5meg)
vp3 a3 a2 sin(0 10m 9.5meg)
vp4 a4 a3 sin(0 10m 11meg)
vp5 a5 a4 sin(0 10m 12meg)
vp6 sp a5 dc 0 ac 0.5 sin(0 10m 20meg)
vn1 b1 vcm sin(0 -10m 1meg)
vn2 b2 b1 sin(0 -10m 8.5meg)
vn3 b3 b2 sin(0 -10m 9.5meg)
vn4 b4 b3 sin(0 -10m 11meg)
vn5 b5 b4 sin(0 -10m 12meg)
vn6 sn b5 dc 0 ac -0.5 sin(0 -10m 20meg)

.option klu

.control
save v(xdut.vtune) v(refclk) v(xdut.vcoclk) v(outp) v(outn)
tran 2.5n 9u 0 2.5n
meas tran vtune_lock avg v(xdut.vtune) from=8u to=9u
set lock_value = $&vtune_lock
let vtune = v(xdut.vtune)
let ref = v(refclk)
let clk = v(xdut.vcoclk)
let out = v(outp) - v(outn)
linearize vtune ref clk out
set wr_singlescale
set wr_vecnames
wrdata tuned_lock.txt vtune ref clk out

* Same circuit and mismatch draw again, with the loop filter started at the lock value
alterparam vlock = $lock_value
alterparam ramp = 0
reset
* ngspice's .ac ignores .ic, so its operating point comes from a 1 us transient (optran) that starts
* from the .ic with supply and enable already high, and the reference still. Under mismatch the VCO can
* start within it and release the PFD, which then drives vtune away; vtune_ac shows it. So the rows take
* the cutoff and the attenuation from the tones of the locking run, and .ac figures are printed apart.
optran 0 0 0 2.5n 1u 0
save v(inp) v(inn) v(outp) v(outn) v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n) v(xdut.xleap.n3p) v(xdut.xleap.n3n) v(xdut.xleap.n4p) v(xdut.xleap.n4n) v(xdut.xleap.n5p) v(xdut.xleap.n5n)
ac dec 50 100k 100meg
let input = v(inp) - v(inn)
let out = v(outp) - v(outn)
let node1 = v(xdut.n1p) - v(xdut.n1n)
let node2 = v(xdut.n2p) - v(xdut.n2n)
let node3 = v(xdut.xleap.n3p) - v(xdut.xleap.n3n)
let node4 = v(xdut.xleap.n4p) - v(xdut.xleap.n4n)
let node5 = v(xdut.xleap.n5p) - v(xdut.xleap.n5n)
let input_db = db(input)
let out_db = db(out)
let node1_db = db(node1)
let node2_db = db(node2)
let node3_db = db(node3)
let node4_db = db(node4)
let node5_db = db(node5)
wrdata tuned_ac.txt input_db out_db node1_db node2_db node3_db node4_db node5_db
* vtune at that operating point, read from the converter device's own terminal voltages
let vtune_ac = @m.xdut.xtune.xm1.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xtune.xm1.msky130_fd_pr__nfet_01v8[vbs]
print vtune_ac
.endc
.end
