# ---------------------------------------------------------------------------
# longest_path.tcl  latest arrival at every output of a mapped netlist
# ---------------------------------------------------------------------------
# Set before sourcing: liberty, verilog, top, slew_ps, load_ff. Prints, in ps:
#
#   @input PORT and @output PORT             (every port of the design)
#   @path START END PS                       (the latest path to each output)
#   @stage END INSTANCE CELL PS              (each cell output on that path)
#   @done

read_liberty $liberty
read_verilog $verilog
link_design $top
set_cmd_units -time ps -capacitance fF
set_input_transition $slew_ps [all_inputs]
set_load $load_ff [all_outputs]

foreach port [all_inputs] {
    puts "@input [get_full_name $port]"
}
foreach port [all_outputs] {
    puts "@output [get_full_name $port]"
}

# no clock, so every path is unconstrained
foreach path [find_timing_paths -unconstrained -path_delay max -group_path_count 1000000 -endpoint_path_count 1] {
    set points [get_property $path points]
    set end [get_full_name [get_property $path endpoint]]
    puts "@path [get_full_name [get_property $path startpoint]] $end [get_property [lindex $points end] arrival]"
    foreach point $points {
        set pin [get_property $point pin]
        if {![get_property $pin is_port] && [get_property $pin direction] eq "output"} {
            set instance [get_cells -of_objects $pin]
            puts "@stage $end [get_full_name $instance] [get_property $instance ref_name] [get_property $point arrival]"
        }
    }
}
puts "@done"
