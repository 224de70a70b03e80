ESTAL tuned bench, part two: both filters at the locked tuning voltage

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/master.spice
.include $ROOT/cells/channels.spice

* SUPPLY, BIAS REFERENCE, ENABLE AND REFERENCE CLOCK, AS IN PART ONE
* en is held low, which resets the loop's logic and shorts the VCO's nodes. With en high the operating
* point of the whole IP fell back to a transient one in 3 of 36 runs, since the logic has no state
* of its own at DC. Nothing that en drives reaches the filters.
vsup vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
ven enx 0 dc 0
ren enx en 100
.include $ROOT/bench/reference.inc

* MASTER LOOP AND MARKER, IN THE ORDER OF PART ONE
xdut vdd 0 inip inin n1ip n1in n2ip n2in inqp inqn n1qp n1qn n2qp n2qn vcm vbf vtg vbcn vbp vbpc vbpf refclk ibias en vcoclk master
imark 0 mark 1u
xmark mark mark 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TUNING VOLTAGE HELD AT ITS LOCKED VALUE
* 1 Ohm, against which the loop filter's preset switches move it by microvolts.
vhold hold 0 dc $VTUNE_LOCK
rhold hold xdut.vtune 1

* INTEGRATORS 2 TO 6 OF BOTH CHANNELS
xchannels n1ip n1in n2ip n2in outip outin n1qp n1qn n2qp n2qn outqp outqn vcm vbf vtg vbcn vbp vbpc vbpf ibias vdd 0 channels
cdet vcoclk 0 5f

* MIXER-LIKE SOURCES AND VGA INPUTS
vip srcip vcm dc 0 ac 0.5
vin srcin vcm dc 0 ac -0.5
vqp srcqp vcm dc 0 ac 0.5
vqn srcqn vcm dc 0 ac -0.5
rsip srcip inip 1k
rsin srcin inin 1k
csip inip 0 1p
csin inin 0 1p
rsqp srcqp inqp 1k
rsqn srcqn inqn 1k
csqp inqp 0 1p
csqn inqn 0 1p
cvip outip 0 0.5p
cvin outin 0 0.5p
cvqp outqp 0 0.5p
cvqn outqn 0 0.5p

.option klu

.control
op
let marker = v(mark)
let held = v(xdut.vtune)
print marker held
ac dec 100 100k 100meg
let gain_i = (v(outip) - v(outin)) / (v(inip) - v(inin))
let gain_q = (v(outqp) - v(outqn)) / (v(inqp) - v(inqn))
let i_re = real(gain_i)
let i_im = imag(gain_i)
let q_re = real(gain_q)
let q_im = imag(gain_q)
set wr_singlescale
set wr_vecnames
wrdata filters.txt i_re i_im q_re q_im
.endc
.end
