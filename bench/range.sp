ESTAL VCO frequency and amplitude at the ends of the tuning window and at 0 V

.param vtune=1.3
.include master.inc

.control
save v(clk) v(vcop) v(vcon)
* Each end is a fresh start from en; old measures are cleared, so a VCO that gives no edges stops the run.
set frequencies = ( f_high_mhz f_low_mhz f_zero_mhz )
set amplitudes = ( amp_high_mvppd amp_low_mvppd amp_zero_mvppd )
compose voltages values 1.3 0.6 0
let index = 0
while index < 3
  let position = index + 1
  let voltage = voltages[index]
  alterparam vtune = $&voltage
  reset
  tran 1n 5u 0 1n
  unlet t_first t_last top bottom
  meas tran t_first when v(clk)=0.9 rise=1 td=2.5u
  meas tran t_last when v(clk)=0.9 rise=4 td=2.5u
  let vco = v(vcop) - v(vcon)
  meas tran top max vco from=4u to=5u
  meas tran bottom min vco from=4u to=5u
  let f = 3 / (t_last - t_first) / 1e6
  let amplitude = (top - bottom) * 1e3
  echo $frequencies[$&position] = $&f
  echo $amplitudes[$&position] = $&amplitude
  let index = index + 1
end
.endc
.end
