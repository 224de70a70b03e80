slicer testbench, VCO sine in, clock out

.param fin=10meg cm=1.1 vppd=0.15
.param rnode=100k cnode=2p

* INTEGRATOR NODES
* Each node is driven through 100 kOhm against 2 pF. The source amplitude and phase, with the nodes
* held at cm for the operating point, put the nodes in steady state at vppd/4 from t=0, so the
* 200 ns time constant leaves no start-up offset.
.param pole_ratio={2*3.14159265*fin*rnode*cnode}
.param source_amplitude={vppd/4*sqrt(1+pole_ratio*pole_ratio)}
.param source_phase={atan(pole_ratio)*180/3.14159265}
vsp sp 0 sin({cm} {source_amplitude} {fin} 0 0 {source_phase})
vsn sn 0 sin({cm} {source_amplitude} {fin} 0 0 {source_phase+180})
rp sp inp {rnode}
cp inp 0 {cnode}
rn sn inn {rnode}
cn inn 0 {cnode}
.ic v(inp)={cm} v(inn)={cm}

* SUPPLIES AND BIAS
vdut vddut 0 {vdd}
vbench vdd 0 {vdd}
ibias vdd vbn 10u
xmb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DEVICE AND LOAD
xdut inp inn vbn clk vddut 0 slicer
cload clk 0 10f
xln clkb clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
* CASES
* The nom case is 10 MHz at a 1.1 V common mode, and every other case changes one of the two.
set names = ( nom f8 f12 cm095 cm120 )
compose frequencies values 10e6 8e6 12e6 10e6 10e6
compose common_modes values 1.1 1.1 1.1 0.95 1.2

let index = 0
while index < 5
  let frequency = frequencies[index]
  let common_mode = common_modes[index]
  let position = index + 1
  set name = $names[$&position]
  alterparam fin = $&frequency
  alterparam cm = $&common_mode
  reset
  let period = 1/frequency
  let stop = 6*period
  tran 20p $&stop

  * EDGE TIMES
  * Each clk edge is searched from a quarter period before its input zero crossing, so an offset
  * that moves it ahead of the crossing still finds the right edge. Old values are cleared first,
  * so a measure that finds nothing stops the run.
  unlet in_rise in_fall clk_rise clk_fall clk_rise_next rise10 rise90 fall90 fall10 supply
  let v10 = 0.1*v(vdd)[0]
  let v50 = 0.5*v(vdd)[0]
  let v90 = 0.9*v(vdd)[0]
  let start = 2.5*period
  let settled = 2*period
  meas tran in_rise when v(inp)=v(inn) rise=1 td=$&start > /dev/null
  meas tran in_fall when v(inp)=v(inn) fall=1 td=$&in_rise > /dev/null
  let early = in_rise - period/4
  meas tran clk_rise when v(clk)=$&v50 rise=1 td=$&early > /dev/null
  let early = in_fall - period/4
  meas tran clk_fall when v(clk)=$&v50 fall=1 td=$&early > /dev/null
  let early = in_rise + 3*period/4
  meas tran clk_rise_next when v(clk)=$&v50 rise=1 td=$&early > /dev/null
  let early = clk_rise - 1n
  meas tran rise10 when v(clk)=$&v10 rise=1 td=$&early > /dev/null
  meas tran rise90 when v(clk)=$&v90 rise=1 td=$&early > /dev/null
  let early = clk_fall - 1n
  meas tran fall90 when v(clk)=$&v90 fall=1 td=$&early > /dev/null
  meas tran fall10 when v(clk)=$&v10 fall=1 td=$&early > /dev/null
  meas tran supply avg i(vdut) from=$&settled to=$&stop > /dev/null

  * EDGE COUNT
  * Rising clk crossings minus rising input zero crossings after the first period, so any
  * chatter shows as a count above zero.
  let after_first = time gt period
  let clk_high = (v(clk) gt v50) * after_first
  let in_high = (v(inp) gt v(inn)) * after_first
  let last = length(time) - 1
  let before = last - 1
  let clk_up = pos(clk_high[1,$&last] - clk_high[0,$&before])
  let in_up = pos(in_high[1,$&last] - in_high[0,$&before])
  let extra = mean(clk_up)*length(clk_up) - mean(in_up)*length(in_up)

  * FIGURES
  let duty = 100*(clk_fall - clk_rise)/(clk_rise_next - clk_rise)
  let delay_rise = 1e9*(clk_rise - in_rise)
  let delay_fall = 1e9*(clk_fall - in_fall)
  let rise = 1e9*(rise90 - rise10)
  let fall = 1e9*(fall10 - fall90)
  let current = -1e6*supply
  echo duty_pct_$name = $&duty
  echo delay_rise_ns_$name = $&delay_rise
  echo delay_fall_ns_$name = $&delay_fall
  echo rise_ns_$name = $&rise
  echo fall_ns_$name = $&fall
  echo idd_ua_$name = $&current
  echo extra_edges_$name = $&extra
  let index = index + 1
end
.endc
.end
