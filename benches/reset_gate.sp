reset_gate: top-plate reset gate resistance over the common-mode range
vavdd avdd 0 {vdd}
vvref vref 0 {vref}
vhigh high 0 {vdd}

* PHASES
* One hold cycle charges the doubler, then the gate is held on while VCM steps
* from 0.75 V to 1.05 V in 25 mV steps of 200 ns.
vpht pht 0 pwl(0 0 100n 0 102n {vdd})
vphtb pht_b 0 pwl(0 {vdd} 100n {vdd} 102n 0)
vvcm vcm 0 pwl(0 0.75 300n 0.75
+ 301n 0.775 500n 0.775 501n 0.8 700n 0.8 701n 0.825 900n 0.825 901n 0.85 1100n 0.85
+ 1101n 0.875 1300n 0.875 1301n 0.9 1500n 0.9 1501n 0.925 1700n 0.925 1701n 0.95 1900n 0.95
+ 1901n 0.975 2100n 0.975 2101n 1.0 2300n 1.0 2301n 1.025 2500n 1.025 2501n 1.05 2700n 1.05)

* RESET GATE ON, DRIVERS HOLDING CODE 128
xdac top refn bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd high 0 0 0 0 0 0 0
+ high 0 vref avdd 0 lsar_dac
xreset top refn vcm vref pht pht_b high avdd 0 lsar_reset
itest vcm top 1u

.control
set num_threads=1
save v(top) v(vcm)
tran 1n 2700n
let highest = 0
let lowest = 1e12
let step = 0
while step < 13
  let when = 299e-9 + step * 200e-9
  meas tran vtop find v(top) at=$&when
  meas tran vlevel find v(vcm) at=$&when
  let resistance = (vtop - vlevel) / 1e-6
  if resistance > highest
    let highest = resistance
  end
  if resistance < lowest
    let lowest = resistance
  end
  let step = step + 1
end
let highest = highest / 1e3
let lowest = lowest / 1e3
let spread = highest - lowest
echo "reset_r_max_kohm = $&highest"
echo "reset_r_min_kohm = $&lowest"
echo "reset_r_spread_kohm = $&spread"
.endc
.end
