* ---------------------------------------------------------------------------
* sky130_style.sp  X-instance cells with bulk pins, for the reader
* ---------------------------------------------------------------------------

* inverter as the kit writes it, ports in the kit's order
.subckt SKY_INV A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* two-input NAND through an inner stage subcircuit
.subckt SKY_PULLUP P VPWR VPB Y
X0 VPWR P Y VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends
.subckt SKY_NAND2 A B VGND VNB VPB VPWR Y
X0 Y A mid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XA A VPWR VPB Y SKY_PULLUP
XB B VPWR VPB Y SKY_PULLUP
.ends

* a 5 V device the kit description does not list
.subckt SKY_UNKNOWN A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_g5v0d10v5 w=650000u l=500000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* a width that is not a number
.subckt SKY_GARBLED_W A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=abcu l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* no length, which the model wrapper would take as 1 um without a word
.subckt SKY_NO_L A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* the n-well pin on a gate
.subckt SKY_BULK_ON_GATE A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND VPB Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* a device with three nodes
.subckt SKY_THREE_NODES A VGND VNB VPB VPWR Y
X0 VGND A Y sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
