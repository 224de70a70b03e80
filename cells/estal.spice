.subckt estal vdd vss inip inin outip outin inqp inqn outqp outqn vcm refclk ibias en locked

* ANALOG BLOCKS
xanalog vdd vss inip inin outip outin inqp inqn outqp outqn vcm refclk ibias en vcoclk analog

* LOCK DETECTOR
xlock refclk vcoclk en locked vss lock_det
.ends estal
