# Control logic notes

lsar_ctrl is a two-flop synchroniser on PD release and on START, a twelve-cycle sequencer and the successive-approximation register. Every output to the analog blocks is registered, so no decoding glitch reaches the phase generator.

The code returns to 128 in two steps at the end of a conversion. At the rising edge that ends the search the result is written to DATA and the code becomes the result with bit 7 set. At the falling edge 208 ns later a negative-edge flop masks bits 6 to 0, and the code register itself is set to 128 at the next rising edge. Each step then only raises or only lowers plates, so no plate floats between its drivers while the others pull TOP the other way (see the DAC notes, return to 128 at mid-scale codes). PD parks the code in one step, because it acts without a clock.

## Testbench

tb/lsar_ctrl_tb.sv runs lsar_ctrl against a behavioural comparator that holds the input level when SAMPLE falls and, at each falling CLK edge with CMP_EN high, answers `dac > level`. Every output is compared with the expected state at every rising edge, and cycle 11 once more after its falling edge. A second check flags any output that moves other than at a rising CLK edge or at PD, except bits 6 to 0 of the code falling at a falling edge while bit 7 is set and nothing else moves. The cases are every code from 0 to 255 from single START pulses with idle between them, every code again with START held, PD asserted in each of the twelve cycles in either half of the clock and released (the park state is checked at once and at every edge, then the next conversion), and idle with the reservoir split and the code at 128. The same file runs in Icarus and in Verilator.

tb/lsar_ctrl_reset_tb.sv holds three copies of the design with no initial values, with CLK running, stopped low and stopped high. It counts every output bit that is unknown after PD, at release and over the edges after it. Icarus reports every bit of a word selected by a variable index as unknown, so the test copies the word into a variable before checking it.

benches/logic.py compiles and runs both and prints the failure counts. A missing tool, a compile error, a missing or repeated summary line, or unequal check counts in the two simulators stop the bench.

## Flow constraints

flow/constraint.sdc sets the 416.667 ns clock with a 5% derate, late and early on two lines. The comparator's output is given half a period plus 60 ns as its latest input delay, the 50 ns decision time at slow_cold plus the phase generator. The outputs must settle 100 ns before the falling edge, when the comparator fires. PD and START are asynchronous and get a 5 ns bound with no hold check. benches/flow.py runs the stock flow with CORNERS = slow fast and then times the final layout at each corner in its own OpenROAD session, one Liberty view loaded.

## Failures met

**An undeclared name passed the flow.** slang takes an undeclared name as an implicit wire. A misspelt signal in a scratch copy went through synthesis, placement and routing with positive slack. lsar_ctrl.sv now starts with `default_nettype none`, so such a name is an error.

**The derate on one line.** OpenSTA rejected `set_timing_derate -early 0.95 -late 1.05` (STA-0110). The SDC sets the early and the late derate on separate lines.

**CMP_EN fell while ckc_n was moving.** lsar_ctrl changes CMP_EN at the rising CLK edge, as it does every output. At the end of a conversion that edge also ends the last decision, so CLK_A pulls ckc_n down while CMP_EN falls 0.4 ns behind it. The buffer's 50 ps fall switched off the NMOS of xcmpenb while ckc_n was still coupling into cmp_en_b, and the node dipped to -0.089 V at fast_hot (2.069 V across the xcmpenb and xckc PMOS). The logic timing is unchanged. CMP_EN_A now reaches the phase block through a 150 kOhm poly resistor, which gives it 2.2 to 2.4 ns edges, and cmp_en_b no longer needs its MIM. The sampler notes give the runs and figures.

## CMP_EN timing at the phase block

The comparator clock is CKC = NOR(CLK_A, cmp_en_b, PD_A), so the comparator fires in the low half of the clock while CMP_EN is high. CMP_EN must therefore be steady through the low half of cycles 3 to 10 and low in every other low half, and none of its changes may make a short CKC pulse.

| Event | CMP_EN change | What holds CKC low meanwhile |
|---|---|---|
| start of cycle 3 | rises about 1.1 ns after CLK_A (fast_hot), done within 5 ns | CLK_A, high for at least 166 ns |
| start of cycle 11 | falls about 1.0 ns after CLK_A | CLK_A |
| PD entry | falls with the asynchronous reset, behind PD_A, which has no resistor | PD_A, which reaches the NOR first |
| PD release | stays low until cycle 3 of the first conversion | cmp_en_b |

A PD that arrives in the low half of a decision cycle still cuts that CKC pulse short. That is the reset's doing, not CMP_EN's, and the result is discarded. In the stress bench at fast_hot CKC gives the same 16 pulses of 206.6 to 206.7 ns before and after the resistor, and never rises above 3 mV outside them. Its PD entry comes while CMP_EN is already low, so a PD during a decision window has not been simulated since the change. The 100 ns output settling bound in flow/constraint.sdc covers the slower edge many times over.

Moving CMP_EN to the falling clock edge was considered and rejected without a simulation. That edge starts a low half, so both changes would land at the start of one. At the end of the window CLK_A falls straight from its buffer, while the CMP_EN fall comes through the logic's flop and buffer, so CLK_A wins the race at xckc and ckc_n starts to rise before cmp_en_b stops it. At the start of the window the first CKC pulse would begin late. It would also break the rule above, since CMP_EN would still be high at the start of the low half of cycle 11.
