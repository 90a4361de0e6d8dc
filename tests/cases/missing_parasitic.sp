* Inverter whose output network PM_INVx_LOST%Y was left out of the file

.subckt INVx_LOST VSS VDD A Y
M0 N_M0_d A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M1 N_M1_d A VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
x_PM_INVx_LOST%Y vss Y N_M0_d N_M1_d PM_INVx_LOST%Y
.ends
