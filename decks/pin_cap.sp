* pin_cap.sp: rise and fall input capacitance of one pin, as charge over swing
*
* The input rises and falls once in one sensitising state, with the output
* loaded. Each edge's charge is taken from its start until the output has
* settled within 1% of the rail; a short window is doubled, up to {{tries}}
* times.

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
let ltop = {{vdd}} * 0.99
let lbot = {{vdd}} * 0.01
set ltop = "$&ltop"
set lbot = "$&lbot"
set w = {{window}}
set tries = 0
set done = 0
while $done = 0
  let tries = $tries + 1
  set tries = "$&tries"
  let t2 = 10e-12 + {{slew}} * {{ramp_per_slew}} + $w
  let tstop = t2 + {{slew}} * {{ramp_per_slew}} + $w
  set t2 = "$&t2"
  set tstop = "$&tstop"
  alterparam wrise = $w
  alterparam wfall = $w
  reset
  tran {{step}} $tstop 0 {{max_step}}
  let tend = time[length(time) - 1]
  if tend < $tstop * 0.999
    echo "@aborted $&tend"
    quit 1
  end
  meas tran vmid find v({{output}}) at=$t2
  let vend = v({{output}})[length(time) - 1]
  let settled = 1
  if {{first_high}} = 1
    if vmid > $lbot
      let settled = 0
    end
    if vend < $ltop
      let settled = 0
    end
  else
    if vmid < $ltop
      let settled = 0
    end
    if vend > $lbot
      let settled = 0
    end
  end
  if settled = 1
    set done = 1
  else
    if $tries >= {{tries}}
      echo "@unsettled $&vmid $&vend"
      quit 1
    end
    let w = $w * 2
    set w = "$&w"
    destroy all
  end
end
meas tran qrise integ i(vin) from=0 to=$t2
meas tran qfall integ i(vin) from=$t2 to=$tstop
echo "@charge $&qrise $&qfall"
echo "@done"
quit
.endc
.end
