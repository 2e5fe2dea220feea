* ring.sp: five stages of one cell in a loop, its period at half the supply
*
* Each stage's ring input is the previous stage's output, and its other
* inputs are tied to a rail. Every ring net carries the wire capacitance.
* The operating point is solved with the first ring net held low, then the
* ring runs free. A window of {{window}} is lengthened, up to {{tries}} tries,
* until the first ring net has made {{crossings}} rising crossings of half
* the supply. The first {{skipped}} cycles are start-up and are skipped.
* Each crossing from there on is echoed, with the swing of the first ring
* net over the measured cycles. A transient that ngspice stops short is run
* once more with looser options and a tenth of the maximum step (@retry),
* and a second stop fails.

{{models}}
.temp {{temp}}
.param vdd={{vdd}}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

* cell
{{netlist}}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* stages
{{stages}}

* wire on each ring net
{{wires}}

* start-up
.ic v({{start}})=0

.control
set noaskquit
let half = {{vdd}} / 2
set w = {{window}}
set tries = 0
set done = 0
set fallback = 0
while $done = 0
  let tries = $tries + 1
  set tries = "$&tries"
  reset
  if $fallback = 1
    option {{fallback}}
  end
  echo "@run $tries $w"
  if $fallback = 1
    tran {{retry_step}} $w 0 {{retry_max_step}}
  else
    tran {{step}} $w 0 {{max_step}}
  end
  let tend = time[length(time) - 1]
  let stopped = 0
  if tend < $w * 0.999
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
    * rising crossings of half the supply, counted on the samples
    let above = v({{start}}) gt half
    let points = length(above)
    let rises = 0
    if points > 1
      let steps = above[1,points - 1] - above[0,points - 2]
      let rises = mean(steps gt 0.5) * (points - 1)
    end
    if rises >= {{crossings}}
      set done = 1
    else
      if $tries >= {{tries}}
        echo "@stalled $&rises"
        quit 1
      end
      * from two crossings on the window is scaled to the crossings
      * needed, with one to spare; below that it doubles
      if rises >= 2
        let w = $w * ({{crossings}} + 1) / rises
      else
        let w = $w * 2
      end
      set w = "$&w"
      destroy all
    end
  end
end

* crossings from the first measured cycle on
{{measures}}
echo "@done"
quit
.endc
.end
