ESTAL tuned bench, part one: the master loop locks by transient

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/master.spice

* SUPPLY, BIAS REFERENCE, ENABLE AND REFERENCE CLOCK
* From the operating point with the supply up and en low; en rises at 0.3 us.
vsup vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
ven enx 0 pwl(0 0 0.3u 0 0.301u {vdd})
ren enx en 100
.include $ROOT/bench/reference.inc

* MASTER LOOP
* Part two places the same instances in the same order up to the marker, so the sample's mismatch
* draws are the same for both parts there; the marker's voltage shows it.
xdut vdd 0 inip inin n1ip n1in n2ip n2in inqp inqn n1qp n1qn n2qp n2qn vcm vbf vtg vbcn vbp vbpc vbpf refclk ibias en vcoclk master
imark 0 mark 1u
xmark mark mark 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FILTER INPUTS, QUIET AT THE COMMON MODE
rsip vcm inip 1k
rsin vcm inin 1k
csip inip 0 1p
csin inin 0 1p
rsqp vcm inqp 1k
rsqn vcm inqn 1k
csqp inqp 0 1p
csqn inqn 0 1p

* NODE 2 OF EACH CHANNEL AT THE COMMON MODE
* The first integrators carry no signal while the loop locks, so their feedback inputs are held.
vn2ip n2ip vcm 0
vn2in n2in vcm 0
vn2qp n2qp vcm 0
vn2qn n2qn vcm 0
cdet vcoclk 0 5f

* GATES OF BOTH LEAPFROGS ON THE BIAS LINES
.include $ROOT/bench/leapfrog_gates.inc

.option klu

* 7.8 us: the loop's last error after the amplitude loop's start-up decays with the zero's 1.5 us or
* so, and at 6.8 us the phase of two of the 16 samples at ss_cold still spread over 6.2 and 8.2 ns in
* the last 2 us, against the 5 ns that locked allows (doc/failures.rst, entry 39). The last 2 us are
* read.
.control
save v(xdut.vtune) v(refclk) v(vcoclk) v(mark)
tran 2.5n 7.8u 0 2.5n
meas tran vtune_lock avg v(xdut.vtune) from=6.8u to=7.8u
meas tran marker find v(mark) at=0
let vtune = v(xdut.vtune)
let ref = v(refclk)
let clk = v(vcoclk)
set wr_singlescale
set wr_vecnames
wrdata lock.txt vtune ref clk
.endc
.end
