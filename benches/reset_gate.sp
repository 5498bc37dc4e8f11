reset_gate: top-plate reset gate resistance over the common-mode range
vavdd avdd 0 {vdd}
vvref vref 0 {vref}
vvcm vcm 0 0.9
vhigh high 0 {vdd}

* RESET GATE ON, DRIVERS HOLDING CODE 128
xdac top refn bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd high 0 0 0 0 0 0 0
+ high 0 vref avdd 0 lsar_dac
xreset top refn vcm high 0 avdd 0 lsar_reset
itest vcm top 1u

.control
set num_threads=1
dc vvcm 0.75 1.05 0.01
let resistance = (v(top) - v(vcm)) / 1e-6
let highest = vecmax(resistance) / 1e3
let lowest = vecmin(resistance) / 1e3
let spread = highest - lowest
echo "reset_r_max_kohm = $&highest"
echo "reset_r_min_kohm = $&lowest"
echo "reset_r_spread_kohm = $&spread"
.endc
.end
