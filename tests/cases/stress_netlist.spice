* two thin devices inside a block and one thick device on a boosted net
.subckt cell_a in out boost avdd vss
Xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp1 out in avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xt1 boost in out vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends cell_a
.subckt cell_b a b avdd vss
x1 a mid b avdd vss cell_a
.ends cell_b
xtop n1 n2 avdd 0
+ cell_b
