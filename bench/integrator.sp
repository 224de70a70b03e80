ESTAL unit integrator: saturation margins, DC gain and excess phase at the preset tuning voltage

vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias vbf vbpf vcm vbcn vpre vdd 0 bias
xtune vpre vbf vbpf vtg vbp vbpc vdd 0 tune

* UNIT GM INTO A NODE-1 SIZED LOAD, NEXT STAGE AS ITS LOAD
vip inp vcm dc 0 ac 0.5
vin inn vcm dc 0 ac -0.5
xg inp inn outp outn vbf vtg vbcn 0 gm k=1
xl outp outn outp outn vcm vbp vbpc vbpf ibias vdd 0 load k=1
xc1 outp outn sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8
xc2 outn outp sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8
xn outp outn np nn vbf vtg vbcn 0 gm k=1
xln np nn np nn vcm vbp vbpc vbpf ibias vdd 0 load k=1

.control
op
* Saturation margin Vds - Vdsat of every signal-path device, less the 50 mV peak swing
let m1 = abs(@m.xg.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let m5 = abs(@m.xg.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xm5.msky130_fd_pr__nfet_01v8[vdsat])
let m7 = abs(@m.xg.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xm7.msky130_fd_pr__nfet_01v8[vdsat])
let m9 = abs(@m.xg.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xm9.msky130_fd_pr__nfet_01v8[vdsat])
let p1 = abs(@m.xl.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xl.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let p3 = abs(@m.xl.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xl.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let s5 = abs(@m.xl.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xl.xm5.msky130_fd_pr__nfet_01v8[vdsat])
let margin = vecmin(vector(1)*0 + m1) - 0.05
if m5 - 0.05 < margin
  let margin = m5 - 0.05
end
if m7 - 0.05 < margin
  let margin = m7 - 0.05
end
if m9 - 0.05 < margin
  let margin = m9 - 0.05
end
if p1 - 0.05 < margin
  let margin = p1 - 0.05
end
if p3 - 0.05 < margin
  let margin = p3 - 0.05
end
if s5 - 0.05 < margin
  let margin = s5 - 0.05
end
print m1 m5 m7 m9 p1 p3 s5
echo "sat_margin_v = $&margin"
ac dec 50 1k 1g
let gdb = db(v(outp) - v(outn))
let gph = 180 / pi * cph(v(outp) - v(outn))
meas ac a0_db find gdb at=1k
meas ac f_unity when gdb=0 fall=1
meas ac phase_10m find gph at=10meg
let excess = -90 - phase_10m
echo "excess_phase_deg = $&excess"
.endc
.end
