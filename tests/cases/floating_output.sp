* ---------------------------------------------------------------------------
* floating_output.sp  output left undriven when A=0 and B=1
* ---------------------------------------------------------------------------
.subckt FLOAT_T VSS VDD A B Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
M1 Y A P1 VDD pmos_rvt L=2e-08 nfin=2
M2 P1 B VDD VDD pmos_rvt L=2e-08 nfin=2
.ends
