matching: unit gm and unit integrator sensitivities to each device's threshold at the VCO's 10 MHz point

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param vtune=0.9

* SUPPLY, BIAS, TUNING AND ENABLE
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
ven enx 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren enx en 100
vt vtx 0 dc {vtune}
rt vtx vtune 1k
xbias ibias vbf vbpf vcm vbcn vpre 0 vdd 0 bias
xtune vtune vbf vbpf ibias vtg vbp vbpc vbcp vdd 0 tune

* MASTER VCO WITH ITS AMPLITUDE LOOP AND SLICER
xvco en vcop vcon vcm vbf vtg vbcn vgx vbp vbpc vbpf ibias vdd 0 vco
xagc vcop vcon en vcm ibias vbpf vgx vdd 0 agc
xslicer vcop vcon ibias clk vdd 0 slicer
cclk clk 0 10f

* HELD NODES AT THE COMMON MODE OF A QUIET UNIT NODE
xgr hold hold r1p r1n vbf vtg vbcn 0 gm k=1
xlr r1p r1n r1p r1n vcm vbp vbpc vbpf ibias vdd 0 load k=1
ehold hold 0 poly(2) r1p 0 r1n 0 0 0.5 0.5

* UNIT GM, OUTPUTS HELD
vhp hip hold dc 0 ac 0.5
vhn hin hold dc 0 ac -0.5
xgh hip hin hop hon vbf vtg vbcn 0 gm k=1
vhop hop hold dc 0
vhon hon hold dc 0

* UNIT INTEGRATOR: GM INTO A VCO-SIZED NODE, NEXT STAGE AS ITS LOAD
* As in bench/lockpoint/analysis.sp, whose rows integrator_gain, integrator_phase and integrator_headroom it repeats.
vip iip vcm dc 0 ac 0.5
vin iin vcm dc 0 ac -0.5
xgi iip iin op on vbf vtg vbcn 0 gm k=1
xli op on op on vcm vbp vbpc vbpf ibias vdd 0 load k=1
xc1 op on sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3
xc2 on op sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3
xgn op on np nn vbf vtg vbcn 0 gm k=1
xln np nn np nn vcm vbp vbpc vbpf ibias vdd 0 load k=1

.control
* LOCK POINT
* The Newton steps of bench/lockpoint/search.sp on the VCO alone.
* Vectors that outlive a run are made before the first one, in the constant plot.
save v(clk) v(hold) v(op) v(on) i(vhop) i(vhon)
let margin = 0
let gm_nominal = 0
let base = 0
let gm_up = 0
let db_up = 0
let deg_up = 0
let gm_down = 0
let db_down = 0
let deg_down = 0
let v_first = 0.9
let v_second = 1.05
let slope = 0
let f_first = 0
let vlock = v_first
let step = 0
while step < 4
  if step = 1
    let vlock = v_second
  end
  if step > 1
    let vlock = vlock + (10e6 - f) / slope
    if vlock < 0.5
      let vlock = 0.5
    end
    if vlock > 1.4
      let vlock = 1.4
    end
  end
  alterparam vtune = $&vlock
  reset
  tran 2n 3u 0 2n
  unlet t_first t_last
  meas tran t_first when v(clk)=0.9 rise=2 td=2.1u
  meas tran t_last when v(clk)=0.9 rise=5 td=2.1u
  let f = 3 / (t_last - t_first)
  if step = 0
    let f_first = f
  end
  if step = 1
    let slope = (f - f_first) / (v_second - v_first)
  end
  let step = step + 1
end
let vlock = vlock + (10e6 - f) / slope
echo "vtune_lock = $&vlock"
alterparam vtune = $&vlock
reset

* NOMINAL
* Vds - Vdsat of every device in the signal path, less the 50 mV peak swing
op
let hold_v = v(hold)
let tail_ua = 1e6 * (@m.xgh.xm7.msky130_fd_pr__nfet_01v8[id] + @m.xgh.xm9.msky130_fd_pr__nfet_01v8[id])
let margin = 10
$HEADROOM
let margin = margin - 0.05
echo "hold_v = $&hold_v"
echo "tail_ua = $&tail_ua"
echo "sat_margin_v = $&margin"
ac dec 50 1k 1g
let gain_db = db(v(op) - v(on))
let phase = 180 / pi * cph(v(op) - v(on))
meas ac a0_db find gain_db at=1k
meas ac phase_10m find phase at=10meg
echo "a0_db = $&a0_db"
let excess = -90 - phase_10m
echo "excess_phase_deg = $&excess"
ac lin 1 100k 100k
let gm_nominal = real(i(vhop) - i(vhon)) / 2
let gm_us = gm_nominal * 1e6
echo "gm_us = $&gm_us"
ac lin 1 10meg 10meg
let h_db = db(v(op) - v(on))
let h_deg = 180 / pi * cph(v(op) - v(on))
echo "integrator_db = $&h_db"
echo "integrator_deg = $&h_deg"

* ONE DEVICE AT A TIME, +-1 MV ON ITS THRESHOLD
$SENSITIVITY
.endc
.end
