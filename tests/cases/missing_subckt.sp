* ---------------------------------------------------------------------------
* missing_subckt.sp  instance of a subcircuit the file lacks
* ---------------------------------------------------------------------------
.subckt TOP_T VSS VDD A Y
xmid VSS VDD A Y MID_T
.ends

.subckt MID_T VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
xleaf VSS Y LEAF_T
.ends
