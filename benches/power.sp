power: analog supply and reference power at 200 kS/s
.include $ROOT/analog/lsar_analog.spice
.param vin={0.37 * vref}

.include $ROOT/benches/converter.inc

* INPUT
vvin vin_src 0 {vin}
rvin vin_src vin 1k

* WAKE AND START
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 102n 0)
rpd pd_src pd 50
vstart start_src 0 pwl(0 0 300n 0 302n {vdd})
rstart start_src start 50

.control
set num_threads=1
save v(avdd) v(ready) i(vavdd) i(vvref)
tran 1n 32.5u
let half = 0.5 * mean(v(avdd))
meas tran t_first when v(ready)=$&half rise=2
meas tran t_last when v(ready)=$&half rise=6
meas tran avdd_current avg i(vavdd) from=$&t_first to=$&t_last
meas tran vref_current avg i(vvref) from=$&t_first to=$&t_last
let vdd_value = mean(v(avdd))
let analog = -1e6 * (vdd_value * avdd_current + 1.2 * vref_current)
let avdd_uw = -1e6 * vdd_value * avdd_current
let vref_uw = -1.2e6 * vref_current
echo "avdd_uw = $&avdd_uw"
echo "vref_uw = $&vref_uw"
echo "analog_uw = $&analog"
.endc
.end
