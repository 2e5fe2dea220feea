* driver_waveform.sp: the output edge of a kit inverter driving gate loads
*
* The input edge of every deck that is compared with the library, before
* it is stretched to each slew: a straight ramp drives a first copy of the
* cell, whose output drives the measured copy, whose output drives the
* input of {{fanout}} further copies with free outputs. The measured output
* rises and falls once, and each edge is read as the times at which it has
* made each share of its swing (@share). It must sit within 1% of the
* supply of its level before the input falls and at the end.

{{models}}
.temp {{temp}}
.param vdd={{vdd}}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

* the cell
{{netlist}}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* the ramp, rising at 10 ps and falling at {{fall_start}} s
vin a 0 pwl(0 0 10e-12 0 {{rise_end}} {vdd} {{fall_start}} {vdd} {{fall_end}} 0)

* the shaping copy, the measured copy on y and its loads
{{stages}}

.control
set noaskquit
tran {{step}} {{stop}} 0 {{max_step}}
let tol = {{vdd}} * 0.01
meas tran vmid find v(y) at={{fall_start}}
let vend = v(y)[length(time) - 1]
if abs(vmid - {{vdd}}) > tol
  echo "@unsettled rise $&vmid"
  quit 1
end
if abs(vend) > tol
  echo "@unsettled fall $&vend"
  quit 1
end
{{measures}}
echo "@done"
quit
.endc
.end
