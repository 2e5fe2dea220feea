# ---------------------------------------------------------------------------
# map.tcl  RTL mapped by ABC onto one written library
# ---------------------------------------------------------------------------
# Set before sourcing: liberty, rtl, top, abc_script, mapped, stat.
yosys -import

read_verilog $rtl
synth -flatten -top $top

# onto the library's cells alone
abc -liberty $liberty -script $abc_script
opt_clean

# cell counts, in which a generic gate left unmapped would show
tee -o $stat stat -liberty $liberty
write_verilog -noattr $mapped
