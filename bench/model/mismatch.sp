model block run: spread of the unit gm and of a 10 um MIM unit under the kit's mismatch

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLY, BIAS AND TUNING AT THE MODEL'S LOCK POINT
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
vt vtune 0 dc $VTUNE_LOCK
xbias ibias vbf vbpf vcm vbcn vpre 0 vdd 0 bias
xtune vtune vbf vbpf ibias vtg vbp vbpc vbcp vdd 0 tune

* SHARED INPUTS
* Held at the nodes' common mode that the block runs read at this tuning voltage. A copy from a
* replica node would make the operating point of forty cells converge only by gmin stepping.
vhold hold 0 dc $HOLD
vip ip hold dc 0 ac 0.5
vin in hold dc 0 ac -0.5
vm m 0 dc 0 ac 1

* SEPARATE INSTANCES
* Each gm and each MIM is its own instance, because copies made with m share one draw.
$INSTANCES

.control
let omega = 2 * pi * 100e3
ac lin 1 100k 100k
$READOUT
.endc
.end
