.subckt lsar_vcm VCM SPL SPL_B VREF AVDD VSS

* RESERVOIR
* C_A is ten stacked 1.5 pF plates and C_B four stacked 1.25 pF plates, half on m3_1 and half on m3_2.
XCA1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=5
XCA2 VCM VSS sky130_fd_pr__cap_mim_m3_2 w=27.24 l=27.24 m=5
XCB1 SHARE VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=2
XCB2 SHARE VSS sky130_fd_pr__cap_mim_m3_2 w=24.85 l=24.85 m=2

* WIRE ESTIMATES
CWVCM VCM VSS 30f
CWSHARE SHARE VSS 15f

* SPLIT SWITCHES
XMCHG VCM SPL_B VREF VREF sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Ron 1.4 kohm at ss -40C, tau 23 ns on C_A
XMDIS SHARE SPL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 0.35 um for 0.015 nA/um off at ff 105C

* JOIN SWITCH
* The PMOS is low-threshold because both nodes end at 0.9 V, where a regular pair leaves the
* reservoir 33 mV apart after a whole conversion at ss -40C.
XMJP VCM SPL SHARE AVDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with MJN 0.58 to 5.9 kohm over 0.75 to 1.05 V at ss -40C
XMJN VCM SPL_B SHARE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regular Vt, it holds 1.2 V in power-down

.ends lsar_vcm
