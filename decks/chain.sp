* chain.sp: a chain of cells at transistor level, its input rising and falling
*
* The path that sta/chain.tcl times (architecture 10.3): each stage is the
* netlist its library was characterised on, its side inputs tied to the
* supply rails at the arc's sensitising levels, a capacitor of its own on
* every net between stages and the output load on the last. The input is the
* configured input edge. Every stage output must sit within 1% of the supply of its
* level at the end of each window; a window starts at {{window}} and is
* doubled, up to {{tries}} tries. A transient that ngspice stops short is
* run once more with looser options and a tenth of the maximum step
* (@retry), and a second stop fails. Each try echoes its stop time. The
* arrival at every stage output is timed from the input for the rising and
* the falling input, between the library's delay thresholds.

{{models}}
.temp {{temp}}
.param vdd={{vdd}} ramp={{ramp}} wrise={{window}}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

* the cells of the chain, each once
{{netlists}}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* the chain's input, rising at 10 ps and falling after the first window
vin {{input}} 0 {{input_pwl}}

* the stages, side inputs on the rails
{{stages}}

* a capacitor on every net between stages, and the output load
{{net_caps}}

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

* each stage output: the chain's input threshold to the stage's output threshold
{{measures}}
echo "@done"
quit
.endc
.end
