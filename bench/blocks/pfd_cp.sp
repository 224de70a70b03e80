pfd, charge pump and loop filter with hold-off

* SUPPLIES
vbench vdd 0 {vdd}
vpfd vdd_pfd 0 {vdd}
vcp vdd_cp 0 {vdd}
vlpf vdd_lpf 0 {vdd}

* CLOCKS AND ENABLE
* Both clocks pass through the same two-inverter buffer, so the phase between them is that of
* the sources. The vco clock is the sum of three trains: 5 ns behind ref up to 1.6 us, in phase
* up to 2.4 us, then 5 ns ahead up to 3.3 us. Each step shortens one period, so the detector
* follows the new phase without a cycle slip.
vref refs 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
xrefbuf refs refb vdd 0 clock_buffer
rref refb ref 100
vlate vcos vstep1 pulse(0 {vdd} 25n 1n 1n 49n 100n 16)
valign vstep1 vstep2 pulse(0 {vdd} 1620n 1n 1n 49n 100n 8)
vearly vstep2 vstep3 pulse(0 {vdd} 2415n 1n 1n 49n 100n 9)

* From 3.4 us the vco clock is a 10.5 MHz sine, which slides 4.8 ns a period against ref and
* sweeps every phase within 2.1 us. A sine sets no breakpoints, so the steps around its edges
* are those of the whole circuit, where the slicer drives the detector.
vsineoffset vstep3 vstep4 pwl(0 0 3.4u 0 3.401u {vdd/2})
vsine vstep4 0 sin(0 {vdd/2} 10.5meg 3.401u)
xvcobuf vcos vcob vdd 0 clock_buffer
rvco vcob vco 100

* en rises at 300 ns, falls at 5.6 us and rises again at 5.8 us
ven ens 0 pwl(0 0 300n 0 301n {vdd} 5.6u {vdd} 5.601u 0 5.8u 0 5.801u {vdd})
ren ens en 100

* BIAS AND PRECHARGE LEVEL
ibias vdd vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpres vpres 0 0.95
rpre vpres vpre 10k

* CLOCK BUFFER
.subckt clock_buffer a y vdd vss
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends clock_buffer

* LOOP
* The pump and the filter are held in the locked mode (fast low), whose currents and charges the
* bench reads; the detector's fast output, which the whole circuit uses for its first 32 vco edges,
* drives a wire load, and the bench prints when it ends.
xpfd ref vco en up upb dn dnb fast fastb vdd_pfd 0 pfd
cfast fast 0 5f
cfastb fastb 0 5f
xcp up upb dn dnb 0 vdd_cp vbn pump vdd_cp 0 cp
vicp pump vtune 0
xlpf vtune en 0 vdd_lpf vpre vdd_lpf 0 lpf

* PUMP COPIES, SWITCHES HELD ON
* One has up held high and sinks, the other has dn held high and sources.
* Both outputs follow vforce through their own ammeters.
vpump vdd_pump 0 {vdd}
xsink vdd_pump 0 0 vdd_pump 0 vdd_pump vbn outsink vdd_pump 0 cp
xsource 0 vdd_pump vdd_pump 0 0 vdd_pump vbn outsource vdd_pump 0 cp
vforce force 0 1.0
vsink force outsink 0
vsource force outsource 0

* FILTER COPY FOR ITS CAPACITANCE
vcopy copy 0 dc 0.95 ac 1
xcopy copy vdd_pump 0 vdd_pump vpre vdd_pump 0 lpf

* FILTER COPY FOR THE PRESET TIME
* Both nodes start empty and en stays low; vpre comes from a stiff source
* here, since the bias cell drives it much harder than the 10 kOhm above.
vpreset presetin 0 0.95
xpreset presetout 0 0 vdd_pump presetin vdd_pump 0 lpf
.ic v(presetout)=0 v(xpreset.mid)=0

.control

* OPERATING POINT, EN LOW, CLOCKS LOW
op
let half = v(vdd)/2
set half = $&half
* Compliance runs to 1.3 V at 1.62 V and to 1.4 V at 1.8 V and above.
let top = 1.3
if v(vdd) gt 1.7
  let top = 1.4
end
set top = $&top

* FILTER CAPACITANCE
ac lin 1 1k 1k
let cfilter_pf = -imag(i(vcopy))/(2*pi*1k)*1e12
print cfilter_pf
set cfilter_pf = $&cfilter_pf

* PUMP CURRENTS
* up sinks and dn sources, both counted positive.
dc vforce 0.4 1.5 0.05
let up_ua = i(vsink)*1e6
let dn_ua = -i(vsource)*1e6
meas dc up_ua_0v6 find up_ua at=0.6
meas dc up_ua_1v0 find up_ua at=1.0
meas dc up_ua_1v3 find up_ua at=1.3
meas dc dn_ua_0v6 find dn_ua at=0.6
meas dc dn_ua_1v0 find dn_ua at=1.0
meas dc dn_ua_1v3 find dn_ua at=1.3
let window = (v(force) gt 0.499) * (v(force) lt $top + 0.001)
* The pump switches half of its reference, 5 uA here.
let up_error_pct = 20*vecmax(abs(up_ua - 5)*window)
let dn_error_pct = 20*vecmax(abs(dn_ua - 5)*window)
print up_error_pct dn_error_pct
set up_ua = $&up_ua_1v0
set dn_ua = $&dn_ua_1v0

* The step settings are those of the whole-circuit benches. The post script counts flop changes
* that follow no clock edge, which static latches gave at this step (doc/failures.rst, entry 14).
tran 2.5n 6.8u 0 2.5n

* STATIC CURRENTS, EN LOW, CLOCKS LOW
* Read in the transient, 10 ns before the first clock edge: the TSPC flops' dynamic nodes have no
* defined DC solution, and the operating point can settle on a state that the clear then rewrites.
meas tran idd_pfd find i(vpfd) at=10n
meas tran idd_cp find i(vcp) at=10n
meas tran idd_lpf find i(vlpf) at=10n
let idd_pfd_ua = -idd_pfd*1e6
let idd_cp_ua = -idd_cp*1e6
let idd_lpf_ua = -idd_lpf*1e6
print idd_pfd_ua idd_cp_ua idd_lpf_ua

* FLOP STATES FOR THE POST SCRIPT
let supply = v(vdd_pfd)
let refi = v(xpfd.refi)
let vcoi = v(xpfd.vcoi)
let vcoc = v(xpfd.vcoc)
let qb0 = v(xpfd.qb0)
let qb1 = v(xpfd.qb1)
let eni = v(xpfd.eni)
let clrb = v(xpfd.clrb)
let upq = v(xpfd.upq)
let dnq = v(xpfd.dnq)
let q0 = v(xpfd.q0)
let q1 = v(xpfd.q1)
let q2 = v(xpfd.q2)
let qb2 = v(xpfd.qb2)
let release = v(xpfd.release)
let pump_up = v(up)
let pump_dn = v(dn)
let enable = v(en)
let vco_in = v(vco)
set wr_singlescale
set wr_vecnames
wrdata pfd_flops.txt supply enable vco_in refi vcoi vcoc qb0 qb1 qb2 eni clrb upq dnq q0 q1 q2 release pump_up pump_dn

* PRECHARGE AND HOLD-OFF
* en rises at 300 ns, the eighth vco edge after it comes at 1025 ns and the
* first ref edge after release at 1120 ns.
meas tran pre_vtune find v(vtune) at=290n
let pre_error_mv = (pre_vtune - 0.95)*1e3
print pre_error_mv
meas tran holdoff_start find v(vtune) at=299n
meas tran holdoff_high max v(vtune) from=300n to=1115n
meas tran holdoff_low min v(vtune) from=300n to=1115n
let holdoff_dv_mv = 1e3*(holdoff_high - holdoff_start)
if holdoff_start - holdoff_low gt holdoff_high - holdoff_start
  let holdoff_dv_mv = 1e3*(holdoff_start - holdoff_low)
end
meas tran holdoff_up_v max v(up) from=300n to=1115n
meas tran holdoff_dn_v max v(dn) from=300n to=1115n
meas tran release_time when v(xpfd.release)=$half rise=1
let release_after_edge8_ns = (release_time - 1025n)*1e9
print holdoff_dv_mv release_after_edge8_ns
* the acquisition mode ends on the 32nd vco edge after en, near 3.4 us
meas tran slow_time when v(xpfd.slow)=$half rise=1
let slow_us = slow_time*1e6
print slow_us
* preset to within 1 % of vpre
meas tran preset_out_time when v(presetout)=0.9405 rise=1
meas tran preset_mid_time when v(xpreset.mid)=0.9405 rise=1
let preset_ns = preset_out_time*1e9
if preset_mid_time gt preset_out_time
  let preset_ns = preset_mid_time*1e9
end
print preset_ns

* REFERENCE LEADS BY 5 NS
* Rates are read on C1 (mid), where R and C2 have smoothed away the ripple,
* and charges integrate the pump current. Both span four cycles: the time
* steps at the edges repeat with the four-cycle period of the hold-off
* counter, which keeps running, and the charge of single cycles scatters by
* about 1 fC with them.
meas tran lead_start find v(xlpf.mid) at=1210n
meas tran lead_end find v(xlpf.mid) at=1610n
meas tran lead_charge integ i(vicp) from=1210n to=1610n
let lead_rate_mv_us = (lead_end - lead_start)*1e3/0.4
let lead_expected_mv_us = -$up_ua*0.05/$cfilter_pf*1e3
let lead_charge_fc = lead_charge*1e15/4
print lead_rate_mv_us lead_expected_mv_us lead_charge_fc
meas tran lead_dn_width trig v(dn) val=$half td=1200n rise=1 targ v(dn) val=$half td=1200n fall=1
let lead_dn_ns = lead_dn_width*1e9
print lead_dn_ns

* ZERO PHASE ERROR
meas tran zero_charge integ i(vicp) from=1710n to=2110n
let zero_charge_fc = zero_charge*1e15/4
let zero_drift_mv_us = zero_charge_fc/$cfilter_pf*10
print zero_charge_fc zero_drift_mv_us
meas tran zero_up_width trig v(up) val=$half td=1800n rise=1 targ v(up) val=$half td=1800n fall=1
meas tran zero_dn_width trig v(dn) val=$half td=1800n rise=1 targ v(dn) val=$half td=1800n fall=1
let zero_up_ns = zero_up_width*1e9
let zero_dn_ns = zero_dn_width*1e9
let pulse_min_ns = zero_up_ns
if zero_dn_ns lt pulse_min_ns
  let pulse_min_ns = zero_dn_ns
end
print zero_up_ns zero_dn_ns pulse_min_ns

* COMPLEMENT TIMING
meas tran up_on_skew trig v(up) val=$half td=1800n rise=1 targ v(upb) val=$half td=1800n fall=1
meas tran up_off_skew trig v(up) val=$half td=1800n fall=1 targ v(upb) val=$half td=1800n rise=1
meas tran dn_on_skew trig v(dn) val=$half td=1800n rise=1 targ v(dnb) val=$half td=1800n fall=1
meas tran dn_off_skew trig v(dn) val=$half td=1800n fall=1 targ v(dnb) val=$half td=1800n rise=1
let up_on_skew_ps = up_on_skew*1e12
let up_off_skew_ps = up_off_skew*1e12
let dn_on_skew_ps = dn_on_skew*1e12
let dn_off_skew_ps = dn_off_skew*1e12
print up_on_skew_ps up_off_skew_ps dn_on_skew_ps dn_off_skew_ps

* VCO LEADS BY 5 NS
meas tran lag_start find v(xlpf.mid) at=2810n
meas tran lag_end find v(xlpf.mid) at=3210n
meas tran lag_charge integ i(vicp) from=2810n to=3210n
let lag_rate_mv_us = (lag_end - lag_start)*1e3/0.4
let lag_expected_mv_us = $dn_ua*0.05/$cfilter_pf*1e3
let lag_charge_fc = lag_charge*1e15/4
print lag_rate_mv_us lag_expected_mv_us lag_charge_fc
meas tran lag_up_width trig v(up) val=$half td=2900n rise=1 targ v(up) val=$half td=2900n fall=1
let lag_up_ns = lag_up_width*1e9
print lag_up_ns
.endc

.end
