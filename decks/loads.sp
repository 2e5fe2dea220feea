* loads.sp: one cell with a load of its own on each output, one input rising and falling
*
* The circuit that sta/arrivals.tcl times: the side inputs tied, the
* configured input edge on the input, a capacitor on each output. Every output must sit
* within 1% of the supply of its level at the end of each window; a window
* starts at {{window}} and is doubled, up to {{tries}} tries. A transient
* that ngspice stops short is run once more with looser options and a
* tenth of the maximum step (@retry), and a second stop fails. Each try echoes its stop time. Each output that
* switches gives its delay for the rising and the falling input.

{{models}}
.temp {{temp}}
.param vdd={{vdd}} ramp={{ramp}} wrise={{window}}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

* cell
{{netlist}}

* supplies and side inputs
vvdd vdd 0 {vdd}
vvss vss 0 0
{{side_sources}}

* active input, rising at 10 ps and falling after the first window
vin {{input}} 0 {{input_pwl}}

xdut {{ports}} {{cell}}

* a load of its own on each output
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
  let t2 = 10e-12 + {{ramp}} + $w
  let tstop = t2 + {{ramp}} + $w
  set t2 = "$&t2"
  set tstop = "$&tstop"
  alterparam wrise = $w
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

* each switching output: input threshold to output threshold, both input edges
{{measures}}
echo "@done"
quit
.endc
.end
