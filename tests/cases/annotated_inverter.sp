* ---------------------------------------------------------------------------
* annotated_inverter.sp  kit-style inverter with parasitic resistors
* ---------------------------------------------------------------------------
.subckt INV_ANNOTATED VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08
+ nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=2 $X=0.071
+ $Y=0.162
r0 A N_M0_g 12.5 $w=1.8e-08 $l=2.5e-09 $layer=M1
+ $X=0.081 $Y=0.135 $X2=0.081 $Y2=0.135
r1 N_M0_g N_M1_g 3.2
r2 N_M0_d Y 8.0 $layer=V0
r3 Y N_M1_d 4k
c0 Y VSS 0.05f $X=0.2 $Y=0.1
c1 A VSS 0.02f
.ends
