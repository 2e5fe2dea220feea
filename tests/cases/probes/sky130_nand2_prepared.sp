* sky130_nand2_prepared.sp: the prepared nand2_1 at its four input states
*
* Run alone from the repository root with ngspice -b, after
* epoch-arcs --config config/sky130.toml discover sky130_fd_sc_hd__nand2_1.
* The bias pins are tied to the supplies, VPB to VPWR and VNB to VGND.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include build/netlist/sky130_fd_sc_hd__nand2_1.sp
.temp 25

Vp vpwr 0 1.8
Va a 0 0
Vb b 0 0
X1 a b 0 0 vpwr vpwr y sky130_fd_sc_hd__nand2_1

.control
dc Va 0 1.8 1.8 Vb 0 1.8 1.8
print v(y)
quit
.endc
.end
