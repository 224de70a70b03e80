ESTAL at the VCO's 10 MHz point: unit integrator, common-mode loops, both filters' response and noise

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/channels.spice
$LOOP_CELLS
.param vtune=$VTUNE_LOCK

* SUPPLY, BIAS AND ENABLE
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
ven enx 0 dc 0
ren enx en 100
vt vtx 0 dc {vtune}
rt vtx vtune 1k
xbias ibias vbf vbpf vcm vbcn vpre 0 vdd 0 bias
xtune vtune vbf vbpf ibias vtg vbp vbpc vbcp vdd 0 tune

* BOTH FILTERS WITH THE MASTER VCO IN THEIR CORE
* vtune is the drawn core's own 10 MHz point, which the search deck found.
vsip srcip vcm dc 0 ac 0.5
vsin srcin vcm dc 0 ac -0.5
vsqp srcqp vcm dc 0 ac 0.5
vsqn srcqn vcm dc 0 ac -0.5
rsip srcip inip 1k
rsin srcin inin 1k
csip inip 0 1p
csin inin 0 1p
rsqp srcqp inqp 1k
rsqn srcqn inqn 1k
csqp inqp 0 1p
csqn inqn 0 1p
xcore inip inin n1ip n1in n2ip n2in inqp inqn n1qp n1qn n2qp n2qn en vcop vcon vgx vcm vbf vtg vbcn vbp vbpc vbpf ibias vdd 0 core$OPEN
xchannels n1ip n1in n2ip n2in outip outin n1qp n1qn n2qp n2qn outqp outqn vcm vbf vtg vbcn vbp vbpc vbpf ibias vdd 0 channels$OPEN
cvip outip 0 0.5p
cvin outin 0 0.5p
cvqp outqp 0 0.5p
cvqn outqn 0 0.5p
xslicer vcop vcon ibias clk vdd 0 slicer
cclk clk 0 10f

* UNIT INTEGRATOR: GM INTO A VCO-SIZED NODE, NEXT STAGE AS ITS LOAD
vip ip vcm dc 0 ac 0.5
vin in vcm dc 0 ac -0.5
xg ip in op on vbf vtg vbcn 0 gm k=1
xl op on op on vcm vbp vbpc vbpf ibias vdd 0 load k=1
xc1 op on sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3
xc2 on op sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3
xn op on np nn vbf vtg vbcn 0 gm k=1
xln np nn np nn vcm vbp vbpc vbpf ibias vdd 0 load k=1

* COMMON-MODE LOOPS
* Bench cmfb reads them with en high, as the IP runs once locked. The VCO does not oscillate in .op,
* so the tail of its regulator is then held where the amplitude loop settled in the search.
vgxh gxh 0 dc $VGX_LOCK
rgxh gxh vgx 1e12
$LOOP_BREAKS

.control
set wr_singlescale
set wr_vecnames
let with_ac = $WITH_AC
let with_noise = $WITH_NOISE
let with_loops = $WITH_LOOPS

* SATURATION MARGINS
* Vds - Vdsat of every device in the signal path, less the 50 mV peak swing
if with_loops = 0
  op
  let m1 = abs(@m.xg.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xm1.msky130_fd_pr__nfet_01v8[vdsat])
  let m5 = abs(@m.xg.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xm5.msky130_fd_pr__nfet_01v8[vdsat])
  let m7 = abs(@m.xg.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xm7.msky130_fd_pr__nfet_01v8[vdsat])
  let m9 = abs(@m.xg.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xm9.msky130_fd_pr__nfet_01v8[vdsat])
  let p1 = abs(@m.xl.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xl.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let p3 = abs(@m.xl.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xl.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let s5 = abs(@m.xl.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xl.xm5.msky130_fd_pr__nfet_01v8[vdsat])
  let tail_ua = 1e6 * (@m.xg.xm7.msky130_fd_pr__nfet_01v8[id] + @m.xg.xm9.msky130_fd_pr__nfet_01v8[id])
  let margin = m1
  if m5 < margin
    let margin = m5
  end
  if m7 < margin
    let margin = m7
  end
  if m9 < margin
    let margin = m9
  end
  if p1 < margin
    let margin = p1
  end
  if p3 < margin
    let margin = p3
  end
  if s5 < margin
    let margin = s5
  end
  let margin = margin - 0.05
  print m1 m5 m7 m9 p1 p3 s5 tail_ua
  echo "sat_margin_v = $&margin"
end

* OPERATING POINT OF THE COMMON-MODE LOOPS, FOR BENCH CMFB
* Its node voltages are the nodesets of the loop run, a second run of this deck. Every .ac solves the
* operating point again, which takes some 8 s of gmin stepping from the start and 0.3 s from them.
if with_ac > 0
  let supply = @vdd[dc]
  alter ven = $&supply
  alter rgxh = 1
  op
  print all > loops_op.txt
  alter ven = 0
  alter rgxh = 1e12
end

* GAIN AND PHASE, FOR BENCH CMFB
if with_ac > 0
  save v(op) v(on) v(inip) v(inin) v(inqp) v(inqn) v(n1ip) v(n1in) v(n2ip) v(n2in) v(outip) v(outin)
  save v(n1qp) v(n1qn) v(n2qp) v(n2qn) v(outqp) v(outqn)
  save v(xchannels.xleapi.n3p) v(xchannels.xleapi.n3n) v(xchannels.xleapi.n4p) v(xchannels.xleapi.n4n)
  save v(xchannels.xleapi.n5p) v(xchannels.xleapi.n5n) v(xchannels.xleapq.n3p) v(xchannels.xleapq.n3n)
  save v(xchannels.xleapq.n4p) v(xchannels.xleapq.n4n) v(xchannels.xleapq.n5p) v(xchannels.xleapq.n5n)
  ac dec 50 1k 1g
  let gain_db = db(v(op) - v(on))
  let phase = 180 / pi * cph(v(op) - v(on))
  meas ac a0_db find gain_db at=1k
  echo "a0_db = $&a0_db"
  meas ac f_unity when gain_db=0 fall=1
  meas ac phase_10m find phase at=10meg
  let excess = -90 - phase_10m
  echo "excess_phase_deg = $&excess"
  let input_i = v(inip) - v(inin)
  let input_q = v(inqp) - v(inqn)
  let input_db = db(input_i)
  let node1_db = db(v(n1ip) - v(n1in))
  let node2_db = db(v(n2ip) - v(n2in))
  let node3_db = db(v(xchannels.xleapi.n3p) - v(xchannels.xleapi.n3n))
  let node4_db = db(v(xchannels.xleapi.n4p) - v(xchannels.xleapi.n4n))
  let node5_db = db(v(xchannels.xleapi.n5p) - v(xchannels.xleapi.n5n))
  let out_db = db(v(outip) - v(outin))
  let node1_q_db = db(v(n1qp) - v(n1qn)) - db(input_q) + input_db
  let node2_q_db = db(v(n2qp) - v(n2qn)) - db(input_q) + input_db
  let node3_q_db = db(v(xchannels.xleapq.n3p) - v(xchannels.xleapq.n3n)) - db(input_q) + input_db
  let node4_q_db = db(v(xchannels.xleapq.n4p) - v(xchannels.xleapq.n4n)) - db(input_q) + input_db
  let node5_q_db = db(v(xchannels.xleapq.n5p) - v(xchannels.xleapq.n5n)) - db(input_q) + input_db
  let out_q_db = db(v(outqp) - v(outqn)) - db(input_q) + input_db
  let gain_i = (v(outip) - v(outin)) / input_i
  let gain_q = (v(outqp) - v(outqn)) / input_q
  let i_re = real(gain_i)
  let i_im = imag(gain_i)
  let q_re = real(gain_q)
  let q_im = imag(gain_q)
  wrdata response.txt input_db out_db node1_db node2_db node3_db node4_db node5_db out_q_db node1_q_db node2_q_db node3_q_db node4_q_db node5_q_db i_re i_im q_re q_im
end

* COMMON-MODE LOOPS, FOR BENCH CMFB
* In the loop run, whose cells have every load's sense inputs on nets of their own and a break there.
* The filters' inputs and the unit integrator are idle, en is high and vgx held.
if with_loops > 0
  alter @vsip[acmag] = 0
  alter @vsin[acmag] = 0
  alter @vsqp[acmag] = 0
  alter @vsqn[acmag] = 0
  alter @vip[acmag] = 0
  alter @vin[acmag] = 0
  let supply = @vdd[dc]
  alter ven = $&supply
  alter rgxh = 1
$LOOP_ANALYSES
end

* OUTPUT NOISE OF EACH CHANNEL, FOR BENCH NOISE
* Devices are silent in transient, and the loop's switching is not in .noise: this is the filters'
* noise at the lock point. Each .noise leaves a spectrum plot and then an integrated one, which is
* the current plot; the device totals are printed for the I channel.
if with_noise > 0
  noise v(outip,outin) vsip dec 20 100k 10meg 1
  print all > noise_devices.txt
  setplot previous
  let density = onoise_spectrum
  wrdata noise_i.txt density
  noise v(outqp,outqn) vsqp dec 20 100k 10meg 1
  setplot previous
  let density = onoise_spectrum
  wrdata noise_q.txt density
end
.endc
.end
