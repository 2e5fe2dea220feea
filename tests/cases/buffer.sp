* ---------------------------------------------------------------------------
* buffer.sp  inverter driving an inverter
* ---------------------------------------------------------------------------
* The output stage comes first, so one pass in file order would leave Y
* unknown.
.subckt BUF_T VSS VDD A Y
M2 Y MID VSS VSS nmos_rvt L=2e-08 nfin=3
M3 Y MID VDD VDD pmos_rvt L=2e-08 nfin=3
M0 MID A VSS VSS nmos_rvt L=2e-08 nfin=2
M1 MID A VDD VDD pmos_rvt L=2e-08 nfin=2
.ends
