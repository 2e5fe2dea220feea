* ---------------------------------------------------------------------------
* contention.sp  output pulled both ways when A=1 and B=0
* ---------------------------------------------------------------------------
.subckt FIGHT_T VSS VDD A B Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
M2 Y B VDD VDD pmos_rvt L=2e-08 nfin=2
.ends
