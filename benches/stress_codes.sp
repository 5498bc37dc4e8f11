stress_codes: one conversion of a level, its return to 128 and the next tracking start
.include $ROOT/analog/lsar_analog.spice
.param level=127
.param vin={(level + 0.5) * vref / 256}

.include $ROOT/benches/converter.inc

* INPUT
vvin vin_src 0 {vin}
rvin vin_src vin 1k

* WAKE AND START
* The conversion ends at 6.68 us, the code is back at 128 by 6.9 us and the
* next conversion starts tracking at 7.1 us.
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 102n 0)
rpd pd_src pd 50
vstart start_src 0 pwl(0 0 300n 0 302n {vdd})
rstart start_src start 50

.control
set num_threads=1
set filetype=binary
tran 1n 7.4u
write stress.raw
.endc
.end
