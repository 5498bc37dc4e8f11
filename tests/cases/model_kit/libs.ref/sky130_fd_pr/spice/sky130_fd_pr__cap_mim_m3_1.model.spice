* made-up excerpt in the layout of the kit's MIM model, with its own figures
.subckt  sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1
.param wc = 'w+m3_dw*1e6+tol_m3*1e6'
.param lc = 'l+m3_dw*1e6+tol_m3*1e6'
.param carea = 'camimc*(wc)*(lc)'
.param cperim = 'cpmimc*((wc)+(lc))*2'
.param czero = 'carea + cperim+MC_MM_SWITCH*AGAUSS(0,1.0,2)*0.01*8.0*(carea + cperim)/sqrt(wc*lc*mf)'
c1 c0 a 'czero'
r1 a c1 1
.ends sky130_fd_pr__cap_mim_m3_1
