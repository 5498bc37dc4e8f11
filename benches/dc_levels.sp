dc_levels: one conversion of a DC level after wake
.include $ROOT/analog/lsar_analog.spice
.param level=127
.param vin={(level + 0.5) * vref / 256}

.include $ROOT/benches/converter.inc

* INPUT
vvin vin_src 0 {vin}
rvin vin_src vin 1k

* WAKE AND START
* PD is released at 100 ns and START is held high, so the first conversion
* starts after the two synchronisers.
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 102n 0)
rpd pd_src pd 50
vstart start_src 0 pwl(0 0 300n 0 302n {vdd})
rstart start_src start 50
vlevel level_node 0 {level}

.control
set num_threads=1
save v(avdd) v(ready) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(level_node) v(xana.top) v(xana.refn) v(d7_d) v(d6_d) v(d5_d) v(d4_d) v(d3_d) v(d2_d) v(d1_d) v(d0_d)
tran 1n 7.2u
* for the datasheet's conversion plot (make plots)
wrdata conversion.txt v(xana.top) v(xana.refn) v(d7_d) v(d6_d) v(d5_d) v(d4_d) v(d3_d) v(d2_d) v(d1_d) v(d0_d)
let half = 0.5 * mean(v(avdd))
meas tran t_ready when v(ready)=$&half rise=1
let t_read = t_ready + 100e-9
meas tran q7v find v(q7) at=$&t_read
meas tran q6v find v(q6) at=$&t_read
meas tran q5v find v(q5) at=$&t_read
meas tran q4v find v(q4) at=$&t_read
meas tran q3v find v(q3) at=$&t_read
meas tran q2v find v(q2) at=$&t_read
meas tran q1v find v(q1) at=$&t_read
meas tran q0v find v(q0) at=$&t_read
let code = floor((128*q7v + 64*q6v + 32*q5v + 16*q4v + 8*q3v + 4*q2v + 2*q1v + q0v) / half / 2 + 0.5)
let level = floor(v(level_node)[0] + 0.5)
let error = abs(code - level)
echo "code = $&code"
echo "max_error_lsb = $&error"
.endc
.end
