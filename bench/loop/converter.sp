ESTAL tuning loop, part two: the converter's response on the IP's own vtg line at the locked vtune

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/master.spice
.include $ROOT/cells/channels.spice
.include $ROOT/cells/analog.spice

* SUPPLY, BIAS REFERENCE, ENABLE AND REFERENCE CLOCK
* en is held low, as in the tuned bench's second part, for an operating point that the loop's logic
* cannot leave undecided. It shorts the VCO's nodes; with en high the line's pole at tt moved by 0.1%.
vsup vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
ven enx 0 dc 0
ren enx en 100
.include $ROOT/bench/reference.inc

* THE ANALOG IP WITH BOTH CHANNELS
* vtg carries every tuned tail of both filters, the VCO and its regulator, the converter's replicas
* and the wiring of the drawn core and of the bias line.
xip vdd 0 inip inin outip outin inqp inqn outqp outqn vcm refclk ibias en vcoclk analog
cdet vcoclk 0 5f

* TUNING VOLTAGE HELD AT THE LOCK POINT OF PART ONE
* 1 Ohm, against which the loop filter's preset switches move it by microvolts.
vhold hold 0 dc $VTUNE_LOCK ac 1
rhold hold xip.xmaster.vtune 1

* MIXER-LIKE SOURCES AND VGA INPUTS
rsip vcm inip 1k
rsin vcm inin 1k
csip inip 0 1p
csin inin 0 1p
rsqp vcm inqp 1k
rsqn vcm inqn 1k
csqp inqp 0 1p
csqn inqn 0 1p
cvip outip 0 0.5p
cvin outin 0 0.5p
cvqp outqp 0 0.5p
cvqn outqn 0 0.5p

.option klu

.control
save xip.xmaster.vtune xip.vtg
op
let held = v(xip.xmaster.vtune)
print held
ac dec 50 1k 100meg
let h = v(xip.vtg) / v(xip.xmaster.vtune)
let hre = real(h)
let him = imag(h)
set wr_singlescale
set wr_vecnames
wrdata loop_converter.txt hre him
.endc
.end
