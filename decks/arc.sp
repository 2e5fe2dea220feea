* arc.sp: one arc state over one table, both output edges
*
* Each point's windows come from the point run before it. The first point
* has none, so it is run once from the first guess to learn its delays and
* slews (@learn) and then measured with windows made from them; a first
* guess that lets the output settle only just inside 1% would start the
* next edge off the rail. A window that has not let every output settle
* within 1% of the supply of its level is doubled and the point run again,
* and after {{tries}} tries the point fails. A doubling on a measured point
* carries on to the points after it, since an output that waits for another
* (FAx1's SN on CON) settles later than the arc's; a doubling while learning
* does not. Each point's maximum step is {{step_share}} of the fastest of
* its input slew and the two output slews of the point its windows come
* from, kept within {{step_floor}} and {{step_ceiling}} s, and is echoed
* (@step); a heavier load or a longer ramp mostly slows the output. A
* transient that ngspice stops short is run once more with looser options
* and a tenth of the point's step (@retry), as signoff runs its own; a
* second stop fails the point. Each try echoes its stop time, against which
* the reader judges an ngspice failure at the very last step.

{{models}}
.temp {{temp}}
.param vdd={{vdd}} slew={{first_slew}} load={{first_load}} ramp={slew*{{ramp_per_slew}}} wrise=100p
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

* loads
{{load_caps}}

.control
set noaskquit
set slews = ( {{slews}} )
set loads = ( {{loads}} )
let tol = {{vdd}} * 0.01
set tol = "$&tol"
set wscale = 1

* first estimates
set d1 = {{guess}}
set s1 = {{guess}}
set d2 = {{guess}}
set s2 = {{guess}}
set row_d1 = $d1
set row_s1 = $s1
set row_d2 = $d2
set row_s2 = $s2
set last_load = {{first_load}}
set last_slew = {{first_slew}}
set learn = 1

set i = 0
foreach slew $slews
  set j = 0
  foreach load $loads

    * the first point runs twice: once to learn, once measured
    set measured = 0
    while $measured = 0
      * windows: a heavier load scales the neighbour, a new row starts from
      * the first point of the row before plus the longer ramp
      if $j = 0
        let add = ($slew - $last_slew) * {{ramp_per_slew}}
        let e1 = $row_d1 + add
        let e2 = $row_d2 + add
        let f1 = $row_s1
        let f2 = $row_s2
        let n1 = $row_s1
        let n2 = $row_s2
      else
        let grow = $load / $last_load
        let e1 = $d1 * grow
        let e2 = $d2 * grow
        let f1 = $s1 * grow
        let f2 = $s2 * grow
        let n1 = $s1
        let n2 = $s2
      end
      let w1 = (1.3 * (abs(e1) + 2 * f1) + 5e-12) * $wscale
      let w2 = (1.3 * (abs(e2) + 2 * f2) + 5e-12) * $wscale
      set w1 = "$&w1"
      set w2 = "$&w2"

      * maximum step, from the neighbour's slews as measured: the load
      * scaling of the windows overstates a light load's slew
      let tscale = $slew
      if n1 < tscale
        let tscale = n1
      end
      if n2 < tscale
        let tscale = n2
      end
      let hmax = {{step_share}} * tscale
      if hmax < {{step_floor}}
        let hmax = {{step_floor}}
      end
      if hmax > {{step_ceiling}}
        let hmax = {{step_ceiling}}
      end
      let hstep = hmax / 2
      let rmax = hmax / 10
      let rstep = hmax / 20
      set hmax = "$&hmax"
      set hstep = "$&hstep"
      set rmax = "$&rmax"
      set rstep = "$&rstep"
      echo "@step $i $j $hmax"

      * run, lengthening the windows until the output settles
      set tries = 0
      set done = 0
      set fallback = 0
      while $done = 0
        let tries = $tries + 1
        set tries = "$&tries"
        let t2 = 10e-12 + $slew * {{ramp_per_slew}} + $w1
        let tstop = t2 + $slew * {{ramp_per_slew}} + $w2
        set t2 = "$&t2"
        set tstop = "$&tstop"
        alterparam slew = $slew
        alterparam load = $load
        alterparam wrise = $w1
        reset
        if $fallback = 1
          option {{fallback}}
        end
        echo "@run $i $j $tries $tstop"
        if $fallback = 1
          tran $rstep $tstop 0 $rmax
        else
          tran $hstep $tstop 0 $hmax
        end
        let tend = time[length(time) - 1]
        let stopped = 0
        if tend < $tstop * 0.999
          let stopped = 1
        end
        if stopped = 1
          if $fallback = 1
            echo "@aborted $i $j $&tend"
            quit 1
          end
          echo "@retry $i $j $tries $&tend"
          set fallback = 1
          destroy all
        else
          let vstart = v({{output}})[0]
          let settled = 1
{{level_checks}}
          if settled = 1
            set done = 1
          else
            if $tries >= {{tries}}
              echo "@unsettled $i $j $&vstart"
              quit 1
            end
            let w1 = $w1 * 2
            let w2 = $w2 * 2
            set w1 = "$&w1"
            set w2 = "$&w2"
            let wscale = $wscale * 2
            set wscale = "$&wscale"
            destroy all
          end
        end
      end

      * delays and slews of both output edges
      {{measures}}
      if $learn = 1
        echo "@learn $i $j $slew $load $&vstart $&d1 $&s1 $&d2 $&s2 $tries"
        set learn = 0
        set wscale = 1
      else
        echo "@point $i $j $slew $load $&vstart $&d1 $&s1 $&d2 $&s2 $tries"
        set measured = 1
      end
      set d1 = "$&d1"
      set s1 = "$&s1"
      set d2 = "$&d2"
      set s2 = "$&s2"
      if $measured = 0
        set row_d1 = $d1
        set row_s1 = $s1
        set row_d2 = $d2
        set row_s2 = $s2
        destroy all
      end
    end
    if $j = 0
      set row_d1 = $d1
      set row_s1 = $s1
      set row_d2 = $d2
      set row_s2 = $s2
      set last_slew = $slew
    end
    set last_load = $load
    destroy all
    let jn = $j + 1
    set j = "$&jn"
  end
  let in = $i + 1
  set i = "$&in"
end
echo "@done"
quit
.endc
.end
