sampler_ron: on-resistance of every segment times its capacitor, sampling core alone
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

* INPUT
* VIN steps through 0, 0.3, 0.6, 0.9 and 1.2 V while the switch tracks.
vvin vin_src 0 pwl(0 0 700n 0 701n 0.3 1000n 0.3 1001n 0.6 1300n 0.6 1301n 0.9 1600n 0.9 1601n 1.2 2000n 1.2)
rvin vin_src vin 1k

* CONTROLS
* One hold of 400 ns charges the boost capacitor, then the switch tracks to the
* end. The clock stays low and CMP_EN low, as at the sampling instant.
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vsplit split_src 0 pwl(0 {vdd} 400n {vdd} 400.1n 0)
vsample sample_src 0 pwl(0 0 400n 0 400.1n {vdd})
vlow low_src 0 0
xbpd pd_src 0 0 dvdd dvdd pd_a sky130_fd_sc_hd__buf_2
xbsplit split_src 0 0 dvdd dvdd split_a sky130_fd_sc_hd__buf_2
xbsample sample_src 0 0 dvdd dvdd sample_a sky130_fd_sc_hd__buf_2
xbclk low_src 0 0 dvdd dvdd clk_a sky130_fd_sc_hd__buf_2
xbcmpen low_src 0 0 dvdd dvdd cmp_en_a sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut vin clk_a sample_a cmp_en_a split_a pd_a bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd
+ pht pht_b phd phd_b ckc spl spl_b avdd 0 lsar_sampler

* LOADS
* The bottom plates carry their share of the array. The phase outputs carry
* about the gates that they drive in the converter.
xc7 bot7 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 m=128
xc6 bot6 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 m=64
xc5 bot5 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 m=32
xc4 bot4 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 m=16
xc3 bot3 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 m=8
xc2 bot2 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 m=4
xc1 bot1 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 m=2
xc0 bot0 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 m=1
xcd botd 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 m=1
xlpht pht 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlphtb pht_b 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlphd phd 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xlphdb phd_b 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xlckc ckc 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlspl spl 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlsplb spl_b 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* TEST CURRENTS
* 50 nA per unit capacitor from 450 ns on, so every segment drops about the
* same voltage.
i7 bot7 0 pwl(0 0 450n 0 460n 6.4u)
i6 bot6 0 pwl(0 0 450n 0 460n 3.2u)
i5 bot5 0 pwl(0 0 450n 0 460n 1.6u)
i4 bot4 0 pwl(0 0 450n 0 460n 0.8u)
i3 bot3 0 pwl(0 0 450n 0 460n 0.4u)
i2 bot2 0 pwl(0 0 450n 0 460n 0.2u)
i1 bot1 0 pwl(0 0 450n 0 460n 0.1u)
i0 bot0 0 pwl(0 0 450n 0 460n 50n)
id botd 0 pwl(0 0 450n 0 460n 50n)

.control
set num_threads=1
save v(vin) v(bot7) v(bot6) v(bot5) v(bot4) v(bot3) v(bot2) v(bot1) v(bot0) v(botd)
tran 1n 2000n
* unit capacitor 10.1 fF, test current 50 nA per unit, so tau = drop * 10.1f / 50n
let worst = 0
foreach when 690e-9 990e-9 1290e-9 1590e-9 1990e-9
  meas tran vin_at find v(vin) at=$when
  foreach bit bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd
    meas tran bot_at find v($bit) at=$when
    let tau = (vin_at - bot_at) * 10.1e-15 / 50e-9
    if tau > worst
      let worst = tau
    end
  end
end
let worst_ns = worst * 1e9
echo "ron_c_max_ns = $&worst_ns"
.endc
.end
