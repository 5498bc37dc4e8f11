stress: conversions at 0 V, 1.2 V, 127.5 and 63.5 LSB with power-down entry and exit
.include $ROOT/analog/lsar_analog.spice

.include $ROOT/benches/converter.inc

* INPUT
* Each conversion samples at about 3.35 us plus 5 us per conversion, and VIN
* moves to the next level while the previous sample is held. The first two
* samples start from opposite ends of the range. The last two end at codes
* 127 and 63, whose returns to 128 raise bit 7 and lower bits 6 to 0, the
* second with BOT6 held low while bits 5 to 0 fall.
.param mid_high={127.5 * vref / 256}
.param mid_low={63.5 * vref / 256}
vvin vin_src 0 pwl(0 0 4u 0 4.1u {vref} 9u {vref} 9.1u {mid_high} 14u {mid_high} 14.1u {mid_low})
rvin vin_src vin 1k

* WAKE, FOUR CONVERSIONS, POWER-DOWN IN THE FIFTH, WAKE AGAIN
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 102n 0 22u 0 22.002u {vdd} 23.5u {vdd} 23.502u 0)
rpd pd_src pd 50
vstart start_src 0 pwl(0 0 300n 0 302n {vdd})
rstart start_src start 50

.control
set num_threads=1
set filetype=binary
tran 1n 25u
write stress.raw
.endc
.end
