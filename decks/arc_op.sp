* arc_op.sp: one arc state over one table, each input edge from its own operating point
*
* As arc.sp, but the rising and the falling input edge are two transients,
* each from the operating point of its input's starting level, so that
* neither edge starts from the charge that the other left on the nodes
* inside the cell. A series stack's inner node that an edge leaves floating
* drains only slowly to its operating point: sky130_fd_sc_hd__nor2_1's
* PMOS stack node sits at 0.74 V 2.9 ns after A rises against 0.48 V at
* the operating point, and the rise that follows is 3% slower. Each try
* echoes the stop time of each of its two transients (@run).

{{models}}
.temp {{temp}}
.param vdd={{vdd}} slew={{first_slew}} load={{first_load}} ramp={slew*{{ramp_per_slew}}} vfrom=0 vto={vdd}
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
        let tstop = 10e-12 + $slew * {{ramp_per_slew}} + $w2
        set t2 = "$&t2"
        set tstop = "$&tstop"
        alterparam slew = $slew
        alterparam load = $load

        * rising input from its operating point
        alterparam vfrom = 0
        alterparam vto = {{vdd}}
        reset
        if $fallback = 1
          option {{fallback}}
        end
        echo "@run $i $j $tries $t2"
        if $fallback = 1
          tran $rstep $t2 0 $rmax
        else
          tran $hstep $t2 0 $hmax
        end
        let tend = time[length(time) - 1]
        set stopped = 0
        if tend < $t2 * 0.999
          set stopped = 1
        end
        set risen = 0
        if $stopped = 0
          let vstart = v({{output}})[0]
          set vstart = "$&vstart"
          if abs(vstart - {{start_level}}) > {{start_tolerance}}
            echo "@start $i $j $vstart"
            quit 1
          end
          let settled = 1
{{rise_checks}}
          if settled = 1
            set risen = 1
            {{rise_measures}}
            set d1 = "$&d1"
            set s1 = "$&s1"
          end
          destroy all

          * falling input from its own
          alterparam vfrom = {{vdd}}
          alterparam vto = 0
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
          if tend < $tstop * 0.999
            set stopped = 1
          end
        end
        if $stopped = 1
          if $fallback = 1
            echo "@aborted $i $j $&tend"
            quit 1
          end
          echo "@retry $i $j $tries $&tend"
          set fallback = 1
          destroy all
        else
          let settled = $risen
{{fall_checks}}
          if settled = 1
            set done = 1
          else
            if $tries >= {{tries}}
              echo "@unsettled $i $j $vstart"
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

      * the falling edge's measures start at 0, and the rising edge's
      * figures join them in the last run's plot
      set t2 = 0
      {{fall_measures}}
      let d1 = $d1
      let s1 = $s1
      let vstart = $vstart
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
