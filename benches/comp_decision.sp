comp_decision: decision time of the comparator alone at 1 mV and a 0.74 V common mode
.param vcm=0.74
.param step=1m

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

* INPUTS
* Each input is the size of the array or its replica plate, charged through
* 10 kohm, so that the kick of the tail reaches both as it does TOP and REFN.
* The sign changes during every reset, so each measured decision overturns the
* one before it: +1 mV, then -1 mV from 420 ns, then +1 mV from 836 ns, each
* more than seven time constants before the next CKC rise.
vdiff diff 0 pwl(0 {step} 420n {step} 421n {-step} 836n {-step} 837n {step})
binp inp_src 0 v = {vcm} + 0.5 * v(diff)
binn inn_src 0 v = {vcm} - 0.5 * v(diff)
rinp inp_src inp 10k
rinn inn_src inn 10k
cinp inp 0 2.7p
cinn inn 0 2.7p

* CLOCK
* 2.4 MHz through the macro's own buffer type, high for half a period.
vckc ckc_src 0 pulse(0 {vdd} 200n 0.2n 0.2n 208.13n 416.67n)
xbckc ckc_src 0 0 dvdd dvdd ckc sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
* Both outputs drive a buf_2 on DVDD, as in lsar_analog, and CMP_D its wire.
xcomp inp inn ckc outp outn avdd 0 lsar_comp
xbcmp outp 0 0 dvdd dvdd cmp_d sky130_fd_sc_hd__buf_2
xbcmpn outn 0 0 dvdd dvdd cmpn_unused sky130_fd_sc_hd__buf_2
ccmpw cmp_d 0 5f

.control
set num_threads=1
save v(avdd) v(ckc) v(outp) v(outn)
tran 0.1n 1250n 0 0.1n
let half = 0.5 * mean(v(avdd))

* second edge decides -1 mV (OUTN sets), third edge +1 mV (OUTP sets)
meas tran ckc_negative when v(ckc)=$&half rise=2
meas tran ckc_positive when v(ckc)=$&half rise=3
meas tran outn_set when v(outn)=$&half rise=1 td=$&ckc_negative
meas tran outp_set when v(outp)=$&half rise=1 td=$&ckc_positive
let negative_ns = 1e9 * (outn_set - ckc_negative)
let positive_ns = 1e9 * (outp_set - ckc_positive)
let worst = max(negative_ns, positive_ns)
echo "decision_negative_ns = $&negative_ns"
echo "decision_positive_ns = $&positive_ns"
echo "decision_ns = $&worst"
.endc
.end
