powerdown: analog current in power-down after a full-scale conversion, once idle has settled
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

* The keepers take TOP and REFN from the last code to VREF in about 3 us at
* slow_cold, which drew 0.22 uA from VREF 1 to 3 us after PD. The row reads the
* window 20 to 30 us after PD, and the early window is printed beside it.
.control
set num_threads=1
save v(avdd) v(ready) i(vavdd) i(vvref) v(xana.top) v(xana.refn)
tran 1n 37u
let half = 0.5 * mean(v(avdd))
meas tran t_ready when v(ready)=$&half rise=1
meas tran avdd_current avg i(vavdd) from=27u to=37u
meas tran vref_current avg i(vvref) from=27u to=37u
meas tran early_avdd avg i(vavdd) from=8u to=10u
meas tran early_vref avg i(vvref) from=8u to=10u
meas tran top_settled avg v(xana.top) from=27u to=37u
meas tran refn_settled avg v(xana.refn) from=27u to=37u
let avdd_ua = -1e6 * avdd_current
let vref_ua = -1e6 * vref_current
let analog = avdd_ua + vref_ua
let early = -1e6 * (early_avdd + early_vref)
echo "avdd_ua = $&avdd_ua"
echo "vref_ua = $&vref_ua"
echo "analog_ua = $&analog"
echo "early_analog_ua = $&early"
.endc
.end
