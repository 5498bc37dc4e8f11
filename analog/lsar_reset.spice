.subckt lsar_reset TOP REFN VCM PHT PHT_B AVDD VSS

* RESET GATES
* Low-threshold devices, because regular ones at VCM = 0.9 V reach 1.2 Mohm um at ss -40C.
XMRTN TOP PHT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ with MRTP 0.40 to 1.19 kohm over 0.75 to 1.05 V at ss -40C
XMRTP TOP PHT_B VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ carries the upper half of the range, L at the kit minimum
XMRRN REFN PHT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to MRTN
XMRRP REFN PHT_B VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to MRTP

.ends lsar_reset
