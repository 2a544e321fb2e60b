* Made-up cell netlist in the layout of the kit's extracted .sp, for the netlist stage tests

* Design:	TESTBUFx1_ASAP7_75t_R
.subckt PM_TESTBUFx1_ASAP7_75t_R%A vss 5 2 1
c1 1 vss 0.01f $X=0.1 $Y=0.2
r1 5 1 10.5 $w=1.3e-08 $l=2.5e-08 $layer=M1 $thickness=3.6e-08
+ $X=0.1 $Y=0.1 $X2=0.2 $Y2=0.2
r2 1 2 4.2
.ends

.subckt PM_TESTBUFx1_ASAP7_75t_R%Y vss 3 4
r1 3 4 2.0
.ends

.subckt TESTBUFx1_ASAP7_75t_R VSS VDD A Y
*
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
+ $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.189
x_PM_TESTBUFx1_ASAP7_75t_R%A vss A N_M0_g N_M1_g
+ PM_TESTBUFx1_ASAP7_75t_R%A
x_PM_TESTBUFx1_ASAP7_75t_R%Y vss Y N_M0_d PM_TESTBUFx1_ASAP7_75t_R%Y
cc_1 N_M0_d N_M1_d 0.001f $X=0.1 $Y=0.1
.ends

.subckt OTHERx1_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
.ends
