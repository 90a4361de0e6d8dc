* Two inverters in a chain (A to n1 to n2) and a NAND of n2 and B
* The first inverter has its rails on the drain pins, as many kit cells do. The NAND puts n2 on
* the NMOS next to VSS and on a PMOS to VDD, with different outputs, so it is no inverter.

.subckt INVCHAIN_NAND2 VSS VDD A B Y
M0 VSS A n1 VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M1 VDD A n1 VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M2 n2 n1 VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M3 n2 n1 VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M4 mid n2 VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M5 Y B mid VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M6 Y n2 VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M7 VDD B Y VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
.ends INVCHAIN_NAND2
