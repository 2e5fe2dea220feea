# ---------------------------------------------------------------------------
# prove.tcl  mapped netlist proved equal to its RTL by SAT
# ---------------------------------------------------------------------------
# Set before sourcing: liberty, rtl, mapped, top.
yosys -import

# the RTL
read_verilog $rtl
prep -flatten -top $top
yosys rename $top gold
design -stash gold

# the mapped netlist, each cell's logic taken from its function in the library
read_liberty $liberty
read_verilog $mapped
hierarchy -check -top $top
flatten
yosys rename $top gate
design -stash gate

# one assertion that every output agrees, for every input
design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
miter -equiv -flatten -make_assert gold gate miter
hierarchy -top miter
sat -verify -prove-asserts -show-inputs miter
