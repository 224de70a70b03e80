.subckt lock_det refclk vcoclk en locked vss

* INPUT LOADS
* Clock-tree buffer and reset-synchroniser inputs of the routed block, with their wiring
c1 refclk vss 5f
c2 vcoclk vss 5f
c3 en vss 8f

* DETECTOR IN ICARUS
* The input bridges switch at half the supply with no band between, so a slow edge never reads as
* unknown. They add 1 ns to all three inputs alike, and the output bridge gives locked edges of 1 ns.
.model lock_det_bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model lock_det_bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model lock_det_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lock_det_cosim.vvp"]
ain [refclk vcoclk en] [refclk_d vcoclk_d en_d] lock_det_bridge_in
adetector [refclk_d vcoclk_d en_d] [locked_d] lock_det_rtl
aout [locked_d] [locked] lock_det_bridge_out
.ends lock_det
