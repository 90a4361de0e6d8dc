* Inverter cut off before its .ends

.subckt PM_INVx_CUT%Y vss 3 4 1
r1 3 1 0.5
r2 4 1 0.5
.ends

.subckt INVx_CUT VSS VDD A Y
M0 N_M0_d A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M1 N_M1_d A VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
x_PM_INVx_CUT%Y vss Y N_M0_d N_M1_d PM_INVx_CUT%Y
