wake: first conversion 1 us after power-down release, low and high level
.include $ROOT/analog/lsar_analog.spice
.param vin_low={20.5 * vref / 256}
.param vin_high={235.5 * vref / 256}

.include $ROOT/benches/converter.inc

* TWO BURSTS
* Each burst wakes from power-down, starts 1 us after PD is released and runs
* two conversions. VIN moves to the high level while the macro is powered down.
vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 13.5u 0 13.502u {vdd} 16u {vdd} 16.002u 0)
rpd pd_src pd 50
vstart start_src 0 pwl(0 0 2u 0 2.002u {vdd} 13.5u {vdd} 13.502u 0 17u 0 17.002u {vdd})
rstart start_src start 50
vvin vin_src 0 pwl(0 {vin_low} 14u {vin_low} 14.5u {vin_high})
rvin vin_src vin 1k

.control
set num_threads=1
save v(avdd) v(ready) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
tran 1n 28.4u
let half = 0.5 * mean(v(avdd))
let codes = vector(4)
let index = 0
while index < 4
  let rise = index + 1
  meas tran t_ready when v(ready)=$&half rise=$&rise
  let t_read = t_ready + 100e-9
  meas tran q7v find v(q7) at=$&t_read
  meas tran q6v find v(q6) at=$&t_read
  meas tran q5v find v(q5) at=$&t_read
  meas tran q4v find v(q4) at=$&t_read
  meas tran q3v find v(q3) at=$&t_read
  meas tran q2v find v(q2) at=$&t_read
  meas tran q1v find v(q1) at=$&t_read
  meas tran q0v find v(q0) at=$&t_read
  let codes[index] = floor((128*q7v + 64*q6v + 32*q5v + 16*q4v + 8*q3v + 4*q2v + 2*q1v + q0v) / half / 2 + 0.5)
  let index = index + 1
end
let low_first = codes[0]
let low_settled = codes[1]
let high_first = codes[2]
let high_settled = codes[3]
let error_low = abs(low_first - low_settled)
let error_high = abs(high_first - high_settled)
let error = vecmax(error_low) 
if error_high > error_low
  let error = error_high
end
echo "low_first_code = $&low_first"
echo "low_settled_code = $&low_settled"
echo "high_first_code = $&high_first"
echo "high_settled_code = $&high_settled"
echo "code_error_lsb = $&error"
.endc
.end
