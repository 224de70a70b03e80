ESTAL unit integrator and common-mode loops at the VCO's 10 MHz point

.param vtune=0.9
.include master.inc

* UNIT INTEGRATOR: GM INTO A VCO-SIZED NODE, NEXT STAGE AS ITS LOAD
vip inp vcm dc 0 ac 0.5
vin inn vcm dc 0 ac -0.5
xg inp inn outp outn vbf vtg vbcn 0 gm k=1
xl outp outn outp outn vcm vbp vbpc vbpf ibias vdd 0 load k=1
xc1 outp outn sky130_fd_pr__cap_mim_m3_1 w=19.58 l=19.58
xc2 outn outp sky130_fd_pr__cap_mim_m3_1 w=19.58 l=19.58
xn outp outn np nn vbf vtg vbcn 0 gm k=1
xln np nn np nn vcm vbp vbpc vbpf ibias vdd 0 load k=1

* NODE 1 OF THE FILTER: THREE GM CELLS INTO THE LARGEST LOAD, CMFB BROKEN AT ITS SENSE INPUTS
xgin vcm vcm n1p n1n vbf vtg vbcn 0 gm k=1.006
xgt1 n1p n1n n1n n1p vbf vtg vbcn 0 gm k=1
xg21 vcm vcm n1n n1p vbf vtg vbcn 0 gm k=0.935
xl1 n1p n1n s1p s1n vcm vbp vbpc vbpf ibias vdd 0 load k=2.941
xc1a n1p n1n sky130_fd_pr__cap_mim_m3_1 w=10.96 l=10.96
xc1b n1n n1p sky130_fd_pr__cap_mim_m3_1 w=10.96 l=10.96
xg12 n1p n1n m2p m2n vbf vtg vbcn 0 gm k=1.07
xlm m2p m2n m2p m2n vcm vbp vbpc vbpf ibias vdd 0 load k=1.07

* VCO NODE A: GM, REGULATOR AND LOAD, CMFB BROKEN
* The regulator's tail is held near its locked value, since the amplitude loop is idle in .op.
vgxa gxa 0 dc 0.65
xga vcm vcm ap an vbf vtg vbcn 0 gm k=1
xgnl ap an vbf vtg vbcn gxa 0 gnl
xla ap an sap san vcm vbp vbpc vbpf ibias vdd 0 load k=1.6
xca1 ap an sky130_fd_pr__cap_mim_m3_1 w=18.74 l=18.74
xca2 an ap sky130_fd_pr__cap_mim_m3_1 w=18.74 l=18.74
xgb ap an bn bp vbf vtg vbcn 0 gm k=1
xlb bp bn bp bn vcm vbp vbpc vbpf ibias vdd 0 load k=1

* LOOP BREAKS: CLOSED AT DC, COMMON-MODE TEST SIGNAL ON THE SENSE INPUTS
* They start small and are altered to 1 GH and 1 F only for .ac, because such values stall the
* transient runs of the lock-point search.
l1p n1p s1p 1n
l1n n1n s1n 1n
c1p inj s1p 1f
c1n inj s1n 1f
lap ap sap 1n
lan an san 1n
cap inj sap 1f
can inj san 1f
vinj inj 0 dc 0 ac 1

.control
* LOCK POINT
* Bisection on vtune over short VCO runs, then a straight line between the last two points.
* Old measures are cleared first, so a VCO that gives no edges stops the run.
save v(clk)
let low = 0.6
let high = 1.3
let f_low = 0
let f_high = 0
let step = 0
while step < 7
  let middle = (low + high) / 2
  alterparam vtune = $&middle
  reset
  tran 2n 3u 0 2n
  unlet t_first t_last
  meas tran t_first when v(clk)=0.9 rise=2 td=1.4u
  meas tran t_last when v(clk)=0.9 rise=5 td=1.4u
  let f_middle = 3 / (t_last - t_first)
  if f_middle > 10e6
    let high = middle
    let f_high = f_middle
  else
    let low = middle
    let f_low = f_middle
  end
  let step = step + 1
end
let vlock = low + (high - low) * (10e6 - f_low) / (f_high - f_low)
if f_low = 0
  let vlock = high
end
if f_high = 0
  let vlock = low
end
echo "vtune_lock = $&vlock"
alterparam vtune = $&vlock
reset

* SATURATION MARGINS
* Vds - Vdsat of every device in the signal path, less the 50 mV peak swing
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

* GAIN AND PHASE, AND THE COMMON-MODE LOOPS
alter l1p = 1e9
alter l1n = 1e9
alter lap = 1e9
alter lan = 1e9
alter c1p = 1
alter c1n = 1
alter cap = 1
alter can = 1
ac dec 50 1k 1g
let gain_db = db(v(outp) - v(outn))
let phase = 180 / pi * cph(v(outp) - v(outn))
meas ac a0_db find gain_db at=1k
meas ac f_unity when gain_db=0 fall=1
meas ac phase_10m find phase at=10meg
let excess = -90 - phase_10m
echo "excess_phase_deg = $&excess"
let loop1 = -(v(n1p) + v(n1n)) / 2
let loopa = -(v(ap) + v(an)) / 2
let mag1 = db(loop1)
let maga = db(loopa)
let ph1 = 180 / pi * cph(loop1)
let pha = 180 / pi * cph(loopa)
meas ac phase_node1 find ph1 when mag1=0 fall=1
meas ac phase_vco find pha when maga=0 fall=1
let pm_node1 = 180 + phase_node1
let pm_vco = 180 + phase_vco
echo "pm_deg = $&pm_node1"
echo "pm_deg = $&pm_vco"
.endc
.end
