* sky130_device_scale.sp: w and l of an X device under the combined models
*
* Run alone with ngspice -b. The three drain currents and the inner
* device's W and L show how the models scale the kit's w=650000u.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25

Vd d 0 1.8
Vg g 0 1.8
* as the kit netlist writes it, as the prepared netlist writes it, and twice as wide
X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 d g 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15

.control
op
print @m.x1.msky130_fd_pr__nfet_01v8[id] @m.x2.msky130_fd_pr__nfet_01v8[id] @m.x3.msky130_fd_pr__nfet_01v8[id]
print @m.x1.msky130_fd_pr__nfet_01v8[w] @m.x1.msky130_fd_pr__nfet_01v8[l] @m.x2.msky130_fd_pr__nfet_01v8[w]
quit
.endc
.end
