comparator: input-referred offset with the DAC array on TOP and the replica on REFN
.param step=0

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

* REFERENCE
* The test input is a step on VREF while the DAC holds code 128, so TOP moves
* by about half the step through the MSB and REFN does not move.
vvref vref_src 0 pwl(0 {vref} 650n {vref} 652n {vref + step})
rvref vref_src vref 100

* CONTROLS
* Ideal pulses through the macro's own buffer type, in the order of one
* conversion: split, join, reset TOP and REFN, float, step, decide.
vspl spl_src 0 pwl(0 {vdd} 100n {vdd} 102n 0)
vpht pht_src 0 pwl(0 0 120n 0 122n {vdd} 600n {vdd} 602n 0)
vckc ckc_src 0 pwl(0 0 900n 0 902n {vdd})
vhigh high_src 0 {vdd}
xbspl spl_src 0 0 dvdd dvdd spl sky130_fd_sc_hd__buf_2
xbsplb spl 0 0 dvdd dvdd spl_b sky130_fd_sc_hd__inv_2
xbpht pht_src 0 0 dvdd dvdd pht sky130_fd_sc_hd__buf_2
xbphtb pht 0 0 dvdd dvdd pht_b sky130_fd_sc_hd__inv_2
xbphd high_src 0 0 dvdd dvdd phd sky130_fd_sc_hd__buf_2
xbphdb phd 0 0 dvdd dvdd phd_b sky130_fd_sc_hd__inv_2
xbckc ckc_src 0 0 dvdd dvdd ckc sky130_fd_sc_hd__buf_2
xbd7 high_src 0 0 dvdd dvdd d7_a sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
* Bottom plates are driven by the DAC's own drivers at code 128.
xdac top refn bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd d7_a 0 0 0 0 0 0 0
+ phd phd_b vref avdd 0 lsar_dac
xreset top refn vcm vref pht pht_b spl_b avdd 0 lsar_reset
xvcm vcm spl spl_b vref avdd 0 lsar_vcm
xcomp top refn ckc outp outn avdd 0 lsar_comp
xloadp outp 0 0 dvdd dvdd cmp_d sky130_fd_sc_hd__buf_2
xloadn outn 0 0 dvdd dvdd cmpn_d sky130_fd_sc_hd__buf_2
ctopw top 0 4f
crefnw refn 0 4f

.control
set num_threads=1
save v(avdd) v(outp) v(top) v(refn)
let low = -0.04
let high = 0.04
let iteration = 0
while iteration < 13
  let middle = 0.5 * (low + high)
  alterparam step = $&middle
  reset
  tran 0.2n 1.1u
  let half = 0.5 * mean(v(avdd))
  meas tran decision find v(outp) at=1.08u
  meas tran input find v(top) at=895n
  meas tran reference find v(refn) at=895n
  if decision > half
    let high = middle
  else
    let low = middle
  end
  let iteration = iteration + 1
end
let offset = 1e3 * (input - reference)
echo "offset_mv = $&offset"
.endc
.end
