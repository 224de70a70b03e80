watchdog: detection time of a stopped clock, and no trip on a slow one

* SUPPLY AND BIAS
* vbf as the bias cell makes it: 10 uA into its W 4 L 1 diode.
vbench vdd 0 {vdd}
ibias vdd vbf 10u
xbias vbf vbf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLOCK
* 10 MHz from 0.5 us to 3.5 us, 1 MHz (the VCO at vtune 0 V) to 7.5 us, stopped low to 11 us,
* 10 MHz again to 13 us, then stopped high. Trains in series; none overlaps another.
vfast1 c1 0 pulse(0 {vdd} 0.5u 1n 1n 49n 100n 30)
vslow c2 c1 pulse(0 {vdd} 3.5u 1n 1n 499n 1u 4)
vfast2 c3 c2 pulse(0 {vdd} 11u 1n 1n 49n 100n 20)
vhigh cs c3 pwl(0 0 13u 0 13.001u {vdd})
xclkbuf cs clkb vdd 0 clock_buffer
rclk clkb clk 100
* the pfd's two input inverters on the same net
xload1 clk l1 vdd 0 clock_buffer

* en rises at 0.3 us
ven ens 0 pwl(0 0 300n 0 301n {vdd})
ren ens en 100

.subckt clock_buffer a y vdd vss
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends clock_buffer

xdut clk en vbf run vdd 0 watchdog
* the pfd's enable buffer and the lpf's enable inverter
xrunload run rl vdd 0 clock_buffer
crun run 0 5f

.control
tran 2.5n 17u 0 2.5n
meas tran supply find v(vdd) at=1u
let half = supply/2
set half = $&half
* run rises on the first edges after en
meas tran run_rise when v(run)=$half rise=1
let run_rise_ns = (run_rise - 0.5u)*1e9
* it stays high through the 1 MHz clock
meas tran run_low_slow min v(run) from=1u to=7.5u
meas tran w_min_slow min v(xdut.w) from=1u to=7.5u
* the last edge before the low stop is the fall at 7.0 us, and before the high stop the rise at 13 us
meas tran stop_low when v(run)=$half fall=1 td=7.0u
meas tran restart when v(run)=$half rise=1 td=11u
meas tran stop_high when v(run)=$half fall=1 td=13u
let detect_low_us = (stop_low - 7.0u)*1e6
let restart_ns = (restart - 11u)*1e9
let detect_high_us = (stop_high - 13u)*1e6
print run_rise_ns run_low_slow w_min_slow detect_low_us restart_ns detect_high_us
.endc
.end
