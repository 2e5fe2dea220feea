* pin_cap.sp: rise and fall input capacitance of one pin in one side state
*
* The input rises and falls once with every output loaded, its edges those
* of the configured input edge. Each edge's charge is taken, as configured,
* over the window in which the pin's switching states let the output
* settle, up to the input's delay threshold, or up to the last switching
* output's delay threshold, in every side state, switching the outputs or
* holding them, and echoed with the input's swing by then. Every output
* must sit within 1% of the supply of its level at the end of each window;
* a short window is doubled, up to {{tries}} times.
* A transient that ngspice stops short is run once more with looser
* options and a tenth of the maximum step (@retry). Each try echoes its
* stop time.
*
* The direct operating point takes up to 1000 Newton iterations (itl1, 100 by
* default): where a side state cuts a PMOS stack off on both sides, its
* inner nodes sit at a balance of leakage currents, and AOI211xp5_R's A1 and
* A2 decks with B = C = 1 at idm_ff_0p77v_0c need more than 500 iterations
* to solve directly (design review W3).

{{models}}
.temp {{temp}}
.param vdd={{vdd}} slew={{slew}} load={{load}} ramp={slew*{{ramp_per_slew}}} wrise={{window}} wfall={{window}}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 itl1=1000

* cell
{{netlist}}

* supplies and side inputs
vvdd vdd 0 {vdd}
vvss vss 0 0
{{side_sources}}

* active input
vin {{input}} 0 {{input_pwl}}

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
set fallback = 0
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
  if $fallback = 1
    option {{fallback}}
  end
  echo "@run $tries $tstop"
  if $fallback = 1
    tran {{retry_step}} $tstop 0 {{retry_max_step}}
  else
    tran {{step}} $tstop 0 {{max_step}}
  end
  let tend = time[length(time) - 1]
  let stopped = 0
  if tend < $tstop * 0.999
    let stopped = 1
  end
  if stopped = 1
    if $fallback = 1
      echo "@aborted $&tend"
      quit 1
    end
    echo "@retry $tries $&tend"
    set fallback = 1
    destroy all
  else
    let settled = 1
{{level_checks}}
    if settled = 1
      set done = 1
    else
      if $tries >= {{tries}}
        echo "@unsettled $w"
        quit 1
      end
      let w = $w * 2
      set w = "$&w"
      destroy all
    end
  end
end
{{charge_measures}}
echo "@done"
quit
.endc
.end
