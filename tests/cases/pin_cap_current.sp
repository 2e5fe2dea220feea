* pin_cap_current.sp: input capacitance by a constant current, a second route
*
* The pin is held at 0 V through a switch until 10 ps, then a constant
* current charges it. The charge delivered up to the crossing of the supply,
* over the supply, is the rise capacitance in the same charge-over-swing
* sense as pin_cap.sp, reached without a voltage ramp or an integral.

.include "{{models}}"
.temp {{temp}}
.param vdd={{vdd}} load={{load}}
.option noinit klu method=gear reltol=1e-4 chgtol=1e-18 trtol=0.15

{{netlist}}

vvdd vdd 0 {vdd}
vvss vss 0 0
{{side_sources}}

* hold, release, charge
vhold hold 0 0
vopen open 0 pwl(0 1 9e-12 1 10e-12 0)
shold {{input}} hold open 0 holdswitch
.model holdswitch sw vt=0.5 vh=0 ron=1 roff=1e15
icharge 0 {{input}} pwl(0 0 10e-12 0 11e-12 {{current}})

xdut {{ports}} {{cell}}
{{load_caps}}

.control
set noaskquit
tran 0.05e-12 {{tstop}} 0 0.2e-12
meas tran tcross when v({{input}})={{vdd}} rise=1
echo "@cross $&tcross"
echo "@done"
quit
.endc
.end
