* NAND2xp33_ASAP7_75t_R in signoff form, parasitic networks reduced to stars

.subckt PM_NAND2xp33_ASAP7_75t_R%Y vss 18 15 27 28 8 7 2 12 11 13
c1 1 vss 0.00634598f
r1 18 1 0.5
r2 15 1 0.5
r3 27 1 0.5
r4 28 1 0.5
r5 8 1 0.5
r6 7 1 0.5
r7 2 1 0.5
r8 12 1 0.5
r9 11 1 0.5
r10 13 1 0.5
.ends PM_NAND2xp33_ASAP7_75t_R%Y

.subckt PM_NAND2xp33_ASAP7_75t_R%6 vss 2 3 1
c1 1 vss 0.000696455f
r1 2 1 0.314815
r2 3 1 0.314815
.ends PM_NAND2xp33_ASAP7_75t_R%6

.subckt PM_NAND2xp33_ASAP7_75t_R%B vss 6 7 13 5 4 1 3
c1 6 vss 0.00527276f
r1 7 6 7.3
r2 13 6 7.3
r3 5 6 7.3
r4 4 6 7.3
r5 1 6 7.3
r6 3 6 7.3
.ends PM_NAND2xp33_ASAP7_75t_R%B

.subckt PM_NAND2xp33_ASAP7_75t_R%A vss 22 10 16 9 1 3 6
c1 22 vss 0.00429615f
r1 10 22 7.3
r2 16 22 7.3
r3 9 22 7.3
r4 1 22 7.3
r5 3 22 7.3
r6 6 22 7.3
.ends PM_NAND2xp33_ASAP7_75t_R%A

.subckt NAND2xp33_ASAP7_75t_R VSS VDD A B Y
NM0 N_M0_d N_M0_g VSS VSS nmos_rvt l=2e-08 nfin=2
NM1 N_M1_d N_M1_g N_M1_s VSS nmos_rvt l=2e-08 nfin=2
NM2 N_M2_d N_M2_g VDD VDD pmos_rvt l=2e-08 nfin=1
NM3 VDD N_M3_g N_M3_s VDD pmos_rvt l=2e-08 nfin=1
x_PM_NAND2xp33_ASAP7_75t_R%Y vss Y N_M1_d N_M2_d N_M3_s N_Y_8 N_Y_7 N_Y_2
+ N_Y_12 N_Y_11 N_Y_13 PM_NAND2xp33_ASAP7_75t_R%Y
x_PM_NAND2xp33_ASAP7_75t_R%6 vss N_M0_d N_M1_s N_6_1 PM_NAND2xp33_ASAP7_75t_R%6
x_PM_NAND2xp33_ASAP7_75t_R%B vss B N_M1_g N_M3_g N_B_5 N_B_4 N_B_1 N_B_3
+ PM_NAND2xp33_ASAP7_75t_R%B
x_PM_NAND2xp33_ASAP7_75t_R%A vss A N_M0_g N_M2_g N_A_9 N_A_1 N_A_3 N_A_6
+ PM_NAND2xp33_ASAP7_75t_R%A
cc_1 N_Y_8 N_A_6 0.000806098f
cc_2 N_6_1 N_B_3 0.0121222f
.ends NAND2xp33_ASAP7_75t_R
