stress: conversions at 0 V and 1.2 V with power-down entry and exit
.include $ROOT/analog/lsar_analog.spice

.include $ROOT/benches/converter.inc

* INPUT
* VIN jumps from 0 V to full scale while the first conversion holds its
* sample (taken at about 3.35 us), so the second sample starts from the
* opposite end of the range.
vvin vin_src 0 pwl(0 0 4u 0 4.1u {vref})
rvin vin_src vin 1k

* WAKE, TWO CONVERSIONS, POWER-DOWN IN THE THIRD, WAKE AGAIN
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 102n 0 12u 0 12.002u {vdd} 13.5u {vdd} 13.502u 0)
rpd pd_src pd 50
vstart start_src 0 pwl(0 0 300n 0 302n {vdd})
rstart start_src start 50

.control
set num_threads=1
set filetype=binary
tran 1n 15u
write stress.raw
.endc
.end
