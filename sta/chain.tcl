# ---------------------------------------------------------------------------
# chain.tcl  the arrival at every stage output of a chain of cells in OpenSTA
# ---------------------------------------------------------------------------
# The chain of architecture 10.3: a library, a Verilog netlist whose side
# inputs are ports of their own, the parasitics of the nets between stages
# from SPEF or the delays of every arc from SDF, the input's slew, the
# output's load and the side inputs held by case analysis. For a rising and
# a falling input, the one path to the output is found, and the latest and
# the earliest arrival at every pin on it are printed, in ps:
#
#   @wire NET FARADS                          (each internal net, with SPEF)
#   @point INPUT_EDGE max|min PIN PS
#   @paths INPUT_EDGE OUTPUT_EDGE max|min COUNT   (not one path)
#   @done
#
# Set before sourcing this file:
#   liberty, verilog, top    the libraries, read in order, and the netlist
#   spef                     a SPEF file, or empty
#   sdf_in                   an SDF file to read instead of computing delays, or empty
#   sdf_out, sdf_digits      an SDF file to write, or empty, and its digits
#   input, output            the chain's ports; slew_ps of the input, load_ff on the output
#   held                     port and level (0 or 1) of each side input, as a flat list
#   nets                     the nets between stages
#   edges                    a list of {INPUT_EDGE OUTPUT_EDGE}, edges rise or fall
#   flat                     one late cell-delay derate on every instance, or empty
#   derates                  a list of {INSTANCE RISE FALL}: the late cell-delay derate
#                            of the instance's arcs by their input edge, as OpenSTA
#                            applies set_timing_derate -rise and -fall
#
# A derate is late only (OpenSTA 3.1.0 asks for -early or -late): it moves
# the latest arrival, which the report compares, and leaves the earliest.

foreach file $liberty {
    read_liberty $file
}
read_verilog $verilog
link_design $top
set_cmd_units -time ps -capacitance fF
if {$spef ne ""} {
    read_spef $spef
}
if {$sdf_in ne ""} {
    read_sdf $sdf_in
}

set_input_transition $slew_ps [get_ports $input]
set_load $load_ff [get_ports $output]
foreach {port level} $held {
    set_case_analysis $level [get_ports $port]
}
if {$flat ne ""} {
    set_timing_derate -late -cell_delay $flat
}
foreach derate $derates {
    lassign $derate instance rise fall
    set_timing_derate -late -cell_delay -rise $rise [get_cells $instance]
    set_timing_derate -late -cell_delay -fall $fall [get_cells $instance]
}

# the wire capacitance that the SPEF gave each net between stages, in farads
if {$spef ne ""} {
    foreach net $nets {
        puts "@wire $net [[get_nets $net] wire_capacitance [sta::cmd_scene] max]"
    }
}

foreach edge $edges {
    lassign $edge input_edge output_edge
    foreach kind {max min} {
        set ends [find_timing_paths -${input_edge}_from [get_ports $input] -${output_edge}_to [get_ports $output] \
                      -path_delay $kind -unconstrained]
        if {[llength $ends] != 1} {
            puts "@paths $input_edge $output_edge $kind [llength $ends]"
            continue
        }
        foreach point [get_property [lindex $ends 0] points] {
            puts "@point $input_edge $kind [get_full_name [get_property $point pin]] [get_property $point arrival]"
        }
    }
}

if {$sdf_out ne ""} {
    write_sdf -digits $sdf_digits $sdf_out
}
puts "@done"
