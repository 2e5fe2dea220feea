* cap_cell.sp: an inverter whose input carries a 10 fF capacitor to ground
.subckt CAPINV_TEST VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M1 Y A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
C0 A VSS 10f
.ends
