* pin_cap.sp: rise and fall input capacitance of one pin in one side state
*
* The input rises and falls once with every output loaded. The side state
* may switch the outputs or hold them, so each edge is judged by its own
* charge: the last half of its window must add less than 0.5% to it, and
* every output must sit within 1% of the supply of its level. A short
* window is doubled, up to {{tries}} times. Each try echoes its stop time.

.include "{{models}}"
.temp {{temp}}
.param vdd={{vdd}} slew={{slew}} load={{load}} ramp={slew*{{ramp_per_slew}}} wrise={{window}} wfall={{window}}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

* cell
{{netlist}}

* supplies and side inputs
vvdd vdd 0 {vdd}
vvss vss 0 0
{{side_sources}}

* active input
vin {{input}} 0 pwl(0 0 10e-12 0 {10e-12+ramp} {vdd} {10e-12+ramp+wrise} {vdd} {10e-12+2*ramp+wrise} 0)

xdut {{ports}} {{cell}}

* loads on every output
{{load_caps}}

.control
set noaskquit
let tol = {{vdd}} * 0.01
set tol = "$&tol"
set w = {{window}}
set tries = 0
set done = 0
while $done = 0
  let tries = $tries + 1
  set tries = "$&tries"
  let t2 = 10e-12 + {{slew}} * {{ramp_per_slew}} + $w
  let t2half = t2 - $w / 2
  let tstop = t2 + {{slew}} * {{ramp_per_slew}} + $w
  let tstophalf = tstop - $w / 2
  set t2 = "$&t2"
  set t2half = "$&t2half"
  set tstop = "$&tstop"
  set tstophalf = "$&tstophalf"
  alterparam wrise = $w
  alterparam wfall = $w
  reset
  echo "@run $tries $tstop"
  tran {{step}} $tstop 0 {{max_step}}
  let tend = time[length(time) - 1]
  if tend < $tstop * 0.999
    echo "@aborted $&tend"
    quit 1
  end
  meas tran qrise integ i(vin) from=0 to=$t2
  meas tran qrisehalf integ i(vin) from=0 to=$t2half
  meas tran qfall integ i(vin) from=$t2 to=$tstop
  meas tran qfallhalf integ i(vin) from=$t2 to=$tstophalf
  let settled = 1
  if abs(qrise - qrisehalf) > 0.005 * abs(qrise)
    let settled = 0
  end
  if abs(qfall - qfallhalf) > 0.005 * abs(qfall)
    let settled = 0
  end
{{level_checks}}
  if settled = 1
    set done = 1
  else
    if $tries >= {{tries}}
      echo "@unsettled $&qrise $&qrisehalf $&qfall $&qfallhalf"
      quit 1
    end
    let w = $w * 2
    set w = "$&w"
    destroy all
  end
end
echo "@charge $&qrise $&qfall"
echo "@done"
quit
.endc
.end
