# ---------------------------------------------------------------------------
# gate_low.toml  PMOS gate-low states read off the kit netlist
# ---------------------------------------------------------------------------
# Netlist $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, cells INVx8, NAND4xp25,
# MAJIxp5, AOI211xp5 and XOR2xp5 (75t_R). Each PMOS gate node is followed
# through the cell's PM_<cell>%<net> resistor subcircuits to its input pin
# or internal net. Device names are the instance names as the kit writes
# them (M0, M1, ...). States list every input pin in `inputs` order and run
# in increasing binary order with the first input as the least significant
# bit.

# ---------------------------------------------------------------------------
# INVx8_ASAP7_75t_R
# ---------------------------------------------------------------------------

[INVx8_ASAP7_75t_R]
inputs = ["A"]

[[INVx8_ASAP7_75t_R.pmos]]
device = "M8"
gate   = "A"
low    = ["A=0"]

[[INVx8_ASAP7_75t_R.pmos]]
device = "M9"
gate   = "A"
low    = ["A=0"]

[[INVx8_ASAP7_75t_R.pmos]]
device = "M10"
gate   = "A"
low    = ["A=0"]

[[INVx8_ASAP7_75t_R.pmos]]
device = "M11"
gate   = "A"
low    = ["A=0"]

[[INVx8_ASAP7_75t_R.pmos]]
device = "M12"
gate   = "A"
low    = ["A=0"]

[[INVx8_ASAP7_75t_R.pmos]]
device = "M13"
gate   = "A"
low    = ["A=0"]

[[INVx8_ASAP7_75t_R.pmos]]
device = "M14"
gate   = "A"
low    = ["A=0"]

[[INVx8_ASAP7_75t_R.pmos]]
device = "M15"
gate   = "A"
low    = ["A=0"]

# ---------------------------------------------------------------------------
# NAND4xp25_ASAP7_75t_R
# ---------------------------------------------------------------------------

[NAND4xp25_ASAP7_75t_R]
inputs = ["A", "B", "C", "D"]

[[NAND4xp25_ASAP7_75t_R.pmos]]
device = "M4"
gate   = "D"
low    = [
    "A=0 B=0 C=0 D=0",
    "A=1 B=0 C=0 D=0",
    "A=0 B=1 C=0 D=0",
    "A=1 B=1 C=0 D=0",
    "A=0 B=0 C=1 D=0",
    "A=1 B=0 C=1 D=0",
    "A=0 B=1 C=1 D=0",
    "A=1 B=1 C=1 D=0",
]

[[NAND4xp25_ASAP7_75t_R.pmos]]
device = "M5"
gate   = "C"
low    = [
    "A=0 B=0 C=0 D=0",
    "A=1 B=0 C=0 D=0",
    "A=0 B=1 C=0 D=0",
    "A=1 B=1 C=0 D=0",
    "A=0 B=0 C=0 D=1",
    "A=1 B=0 C=0 D=1",
    "A=0 B=1 C=0 D=1",
    "A=1 B=1 C=0 D=1",
]

[[NAND4xp25_ASAP7_75t_R.pmos]]
device = "M6"
gate   = "B"
low    = [
    "A=0 B=0 C=0 D=0",
    "A=1 B=0 C=0 D=0",
    "A=0 B=0 C=1 D=0",
    "A=1 B=0 C=1 D=0",
    "A=0 B=0 C=0 D=1",
    "A=1 B=0 C=0 D=1",
    "A=0 B=0 C=1 D=1",
    "A=1 B=0 C=1 D=1",
]

[[NAND4xp25_ASAP7_75t_R.pmos]]
device = "M7"
gate   = "A"
low    = [
    "A=0 B=0 C=0 D=0",
    "A=0 B=1 C=0 D=0",
    "A=0 B=0 C=1 D=0",
    "A=0 B=1 C=1 D=0",
    "A=0 B=0 C=0 D=1",
    "A=0 B=1 C=0 D=1",
    "A=0 B=0 C=1 D=1",
    "A=0 B=1 C=1 D=1",
]

# ---------------------------------------------------------------------------
# MAJIxp5_ASAP7_75t_R
# ---------------------------------------------------------------------------

[MAJIxp5_ASAP7_75t_R]
inputs = ["A", "B", "C"]

[[MAJIxp5_ASAP7_75t_R.pmos]]
device = "M5"
gate   = "B"
low    = [
    "A=0 B=0 C=0",
    "A=1 B=0 C=0",
    "A=0 B=0 C=1",
    "A=1 B=0 C=1",
]

[[MAJIxp5_ASAP7_75t_R.pmos]]
device = "M6"
gate   = "C"
low    = [
    "A=0 B=0 C=0",
    "A=1 B=0 C=0",
    "A=0 B=1 C=0",
    "A=1 B=1 C=0",
]

[[MAJIxp5_ASAP7_75t_R.pmos]]
device = "M7"
gate   = "C"
low    = [
    "A=0 B=0 C=0",
    "A=1 B=0 C=0",
    "A=0 B=1 C=0",
    "A=1 B=1 C=0",
]

[[MAJIxp5_ASAP7_75t_R.pmos]]
device = "M8"
gate   = "B"
low    = [
    "A=0 B=0 C=0",
    "A=1 B=0 C=0",
    "A=0 B=0 C=1",
    "A=1 B=0 C=1",
]

[[MAJIxp5_ASAP7_75t_R.pmos]]
device = "M9"
gate   = "A"
low    = [
    "A=0 B=0 C=0",
    "A=0 B=1 C=0",
    "A=0 B=0 C=1",
    "A=0 B=1 C=1",
]

# ---------------------------------------------------------------------------
# AOI211xp5_ASAP7_75t_R
# ---------------------------------------------------------------------------

[AOI211xp5_ASAP7_75t_R]
inputs = ["A1", "A2", "B", "C"]

[[AOI211xp5_ASAP7_75t_R.pmos]]
device = "M4"
gate   = "A2"
low    = [
    "A1=0 A2=0 B=0 C=0",
    "A1=1 A2=0 B=0 C=0",
    "A1=0 A2=0 B=1 C=0",
    "A1=1 A2=0 B=1 C=0",
    "A1=0 A2=0 B=0 C=1",
    "A1=1 A2=0 B=0 C=1",
    "A1=0 A2=0 B=1 C=1",
    "A1=1 A2=0 B=1 C=1",
]

[[AOI211xp5_ASAP7_75t_R.pmos]]
device = "M5"
gate   = "A1"
low    = [
    "A1=0 A2=0 B=0 C=0",
    "A1=0 A2=1 B=0 C=0",
    "A1=0 A2=0 B=1 C=0",
    "A1=0 A2=1 B=1 C=0",
    "A1=0 A2=0 B=0 C=1",
    "A1=0 A2=1 B=0 C=1",
    "A1=0 A2=0 B=1 C=1",
    "A1=0 A2=1 B=1 C=1",
]

[[AOI211xp5_ASAP7_75t_R.pmos]]
device = "M6"
gate   = "B"
low    = [
    "A1=0 A2=0 B=0 C=0",
    "A1=1 A2=0 B=0 C=0",
    "A1=0 A2=1 B=0 C=0",
    "A1=1 A2=1 B=0 C=0",
    "A1=0 A2=0 B=0 C=1",
    "A1=1 A2=0 B=0 C=1",
    "A1=0 A2=1 B=0 C=1",
    "A1=1 A2=1 B=0 C=1",
]

[[AOI211xp5_ASAP7_75t_R.pmos]]
device = "M7"
gate   = "C"
low    = [
    "A1=0 A2=0 B=0 C=0",
    "A1=1 A2=0 B=0 C=0",
    "A1=0 A2=1 B=0 C=0",
    "A1=1 A2=1 B=0 C=0",
    "A1=0 A2=0 B=1 C=0",
    "A1=1 A2=0 B=1 C=0",
    "A1=0 A2=1 B=1 C=0",
    "A1=1 A2=1 B=1 C=0",
]

# ---------------------------------------------------------------------------
# XOR2xp5_ASAP7_75t_R
# ---------------------------------------------------------------------------

[XOR2xp5_ASAP7_75t_R]
inputs = ["A", "B"]

[[XOR2xp5_ASAP7_75t_R.pmos]]
device = "M5"
gate   = "A"
low    = ["A=0 B=0", "A=0 B=1"]

[[XOR2xp5_ASAP7_75t_R.pmos]]
device = "M6"
gate   = "B"
low    = ["A=0 B=0", "A=1 B=0"]

[[XOR2xp5_ASAP7_75t_R.pmos]]
device = "M7"
gate   = "B"
low    = ["A=0 B=0", "A=1 B=0"]

[[XOR2xp5_ASAP7_75t_R.pmos]]
device = "M8"
gate   = "A"
low    = ["A=0 B=0", "A=0 B=1"]

[[XOR2xp5_ASAP7_75t_R.pmos]]
device = "M9"
gate   = "NOR of A and B (net PM_XOR2xp5_ASAP7_75t_R%5)"
low    = [
    "A=1 B=0",
    "A=0 B=1",
    "A=1 B=1",
]
