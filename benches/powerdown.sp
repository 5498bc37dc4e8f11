powerdown: analog current in power-down after a full-scale conversion
.include $ROOT/analog/lsar_analog.spice
.param vin={255.5 * vref / 256}

.include $ROOT/benches/converter.inc

* INPUT
vvin vin_src 0 {vin}
rvin vin_src vin 1k

* ONE CONVERSION, THEN POWER-DOWN
* START falls before the first conversion ends, so exactly one conversion
* runs before PD is asserted at 7 us.
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 102n 0 7u 0 7.002u {vdd})
rpd pd_src pd 50
vstart start_src 0 pwl(0 0 300n 0 302n {vdd} 3u {vdd} 3.002u 0)
rstart start_src start 50

.control
set num_threads=1
save v(avdd) v(ready) i(vavdd) i(vvref)
tran 1n 10u
let half = 0.5 * mean(v(avdd))
meas tran t_ready when v(ready)=$&half rise=1
meas tran avdd_current avg i(vavdd) from=8u to=10u
meas tran vref_current avg i(vvref) from=8u to=10u
let avdd_ua = -1e6 * avdd_current
let vref_ua = -1e6 * vref_current
let analog = avdd_ua + vref_ua
echo "avdd_ua = $&avdd_ua"
echo "vref_ua = $&vref_ua"
echo "analog_ua = $&analog"
.endc
.end
