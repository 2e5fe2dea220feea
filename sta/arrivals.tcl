# ---------------------------------------------------------------------------
# arrivals.tcl  latest and earliest arrival at a cell's outputs in OpenSTA
# ---------------------------------------------------------------------------
# One cell instance as the whole design: a library, a small Verilog
# netlist, a load on each output port, the side inputs held by case
# analysis, one input with its slew set. For each asked output edge, the
# latest and the earliest arrival for a rising or a falling input are
# printed, in ps, one line each:
#
#   @arrival PORT INPUT_EDGE OUTPUT_EDGE max|min PS
#   @paths PORT INPUT_EDGE OUTPUT_EDGE max|min COUNT   (not one path)
#   @done
#
# Set before sourcing this file:
#   liberty   the Liberty file
#   verilog   the netlist, and top its module
#   input     the input port that moves; slew_ps its slew
#   loads     port and load in fF, as a flat list
#   held      port and level (0 or 1) of each side input, as a flat list
#   edges     a list of {PORT INPUT_EDGE OUTPUT_EDGE}, edges rise or fall

read_liberty $liberty
read_verilog $verilog
link_design $top
set_cmd_units -time ps -capacitance fF

# With every side input held, the case analysis makes one `when` true, and
# OpenSTA times the path by that state's group alone; the default group,
# which holds the slowest state, then times neither the latest nor the
# earliest arrival (unit test OpenSta.HeldSideInputPicksTheStateGroup).

set_input_transition $slew_ps [get_ports $input]
foreach {port level} $held {
    set_case_analysis $level [get_ports $port]
}
foreach {port load} $loads {
    set_load $load [get_ports $port]
}

foreach edge $edges {
    lassign $edge port input_edge output_edge
    foreach kind {max min} {
        set ends [find_timing_paths -${input_edge}_from [get_ports $input] -${output_edge}_to [get_ports $port] \
                      -path_delay $kind -unconstrained]
        if {[llength $ends] != 1} {
            puts "@paths $port $input_edge $output_edge $kind [llength $ends]"
            continue
        }
        set points [get_property [lindex $ends 0] points]
        set arrival [get_property [lindex $points end] arrival]
        puts "@arrival $port $input_edge $output_edge $kind $arrival"
    }
}
puts "@done"
