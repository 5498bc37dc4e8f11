* made-up excerpt in the layout of the kit's metal biases, with its own figures
.param
+ m2_dw = -0.039u
+ m3_dw = -0.05u
+ m4_dw = -0.025u
