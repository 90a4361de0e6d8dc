* Two-input NAND with a parameter of M3 that lost its equals sign

.subckt NAND2x_GARBLED VSS VDD A B Y
M0 mid A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M1 Y B mid VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M2 Y A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M3 VDD B Y VDD pmos_rvt L=2e-08 W=2.7e-08 nfin 1
.ends
