* loads_op.sp: one cell with a load of its own on each output, each input edge from its operating point
*
* As loads.sp, but the rising and the falling input edge are two
* transients, each from the operating point of its input's starting level,
* as the table decks of arc_op.sp run them. Every output must sit within 1%
* of the supply of its level at the end of each transient; a window starts
* at {{window}} and is doubled, up to {{tries}} tries. A transient that
* ngspice stops short is run once more with looser options and a tenth of
* the maximum step (@retry), and a second stop fails. Each transient
* echoes its stop time. Each output that switches gives its delay for the
* rising and the falling input.

{{models}}
.temp {{temp}}
.param vdd={{vdd}} ramp={{ramp}} vfrom=0 vto={vdd}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

* cell
{{netlist}}

* supplies and side inputs
vvdd vdd 0 {vdd}
vvss vss 0 0
{{side_sources}}

* active input, from vfrom to vto at 10 ps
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
  let tstop = 10e-12 + {{ramp}} + $w
  set tstop = "$&tstop"

  * rising input from its operating point
  alterparam vfrom = 0
  alterparam vto = {{vdd}}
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
  set stopped = 0
  if tend < $tstop * 0.999
    set stopped = 1
  end
  set risen = 0
  if $stopped = 0
    let settled = 1
{{rise_checks}}
    if settled = 1
      set risen = 1
      set t2 = $tstop
{{rise_measures}}
    end
    destroy all

    * falling input from its own
    alterparam vfrom = {{vdd}}
    alterparam vto = 0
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
    if tend < $tstop * 0.999
      set stopped = 1
    end
  end
  if $stopped = 1
    if $fallback = 1
      echo "@aborted $&tend"
      quit 1
    end
    echo "@retry $tries $&tend"
    set fallback = 1
    destroy all
  else
    let settled = $risen
{{fall_checks}}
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

* the rising input's delays as measured in its own run; the falling
* input's measures start at 0
{{rise_echoes}}
set t2 = 0
{{fall_measures}}
echo "@done"
quit
.endc
.end
