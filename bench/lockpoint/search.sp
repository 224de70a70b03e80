ESTAL lock-point search: the drawn core's VCO brought to 10 MHz by Newton steps on vtune

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vtune=0.9

* SUPPLY, BIAS AND ENABLE
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
ven enx 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren enx en 100
vt vtx 0 dc {vtune}
rt vtx vtune 1k
xbias ibias vbf vbpf vcm vbcn vpre 0 vdd 0 bias
xtune vtune vbf vbpf ibias vtg vbp vbpc vbcp vdd 0 tune

* THE DRAWN CORE WITH ITS SLICER
* The filters' other cells only load the bias lines, so they stand in the search as the capacitance of
* their gates, as in the tuned bench's lock. Without it the bias lines settle sooner than in the
* whole filter, and the search read the 10 MHz point 1.7 mV low at tt, within its window after en.
* The first integrators' inputs and node 2 sit at the common mode.
rsip vcm inip 1k
rsin vcm inin 1k
rsqp vcm inqp 1k
rsqn vcm inqn 1k
vn2ip n2ip vcm 0
vn2in n2in vcm 0
vn2qp n2qp vcm 0
vn2qn n2qn vcm 0
xcore inip inin n1ip n1in n2ip n2in inqp inqn n1qp n1qn n2qp n2qn en vcop vcon vgx vcm vbf vtg vbcn vbp vbpc vbpf ibias vdd 0 core
xslicer vcop vcon ibias clk vdd 0 slicer
cclk clk 0 10f

* GATES OF BOTH LEAPFROGS ON THE BIAS LINES
.include $ROOT/bench/leapfrog_gates.inc

.control
* LOCK POINT
* Newton steps on vtune over short VCO runs, with the slope of the first two runs. Old measures are
* cleared first, so a VCO that gives no edges stops the run. Each run is read from 2.1 us, because the
* amplitude loop settles some 2 us after en and the VCO runs up to 3% slow before that. A secant through
* the last two runs is not used: once they lie a few mV apart, the 0.2% scatter of a three-period
* reading sends it far off. Vectors that the loop carries from one run to the next are made before the
* first run, because a vector made inside the loop belongs to that run's plot and is lost with it.
save v(clk) v(vgx)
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

* REGULATOR TAIL
* vgx where the amplitude loop holds it in the last run, at which the analysis deck reads the VCO's
* common-mode loops
meas tran vgx_average avg v(vgx) from=2.1u to=3u
echo "vgx_lock = $&vgx_average"
.endc
.end
