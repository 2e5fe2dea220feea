#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  short ngspice probes behind design review cases
# ---------------------------------------------------------------------------
# Writes each probe deck under build/probes and prints its figures. Needs the
# epoch-arcs build (make setup).
set -euo pipefail
cd "$(dirname "$0")/../../.."
out=build/probes
mkdir -p "$out"
models=$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
printf 'osdi %s\nset num_threads=1\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > "$out/.spiceinit"

build/cmake/epoch-arcs netlist FAx1 --flavour R > "$out/FAx1_ASAP7_75t_R.sp"
build/cmake/epoch-arcs netlist NAND4xp25 --flavour R > "$out/NAND4xp25_ASAP7_75t_R.sp"

# FAx1 A rising with B=1, CI=0: CON falls and SN rises. SN carries 0.72 fF
# while CON carries 0.72 fF (as characterised) or 46.08 fF.
for con in 0.72f 46.08f; do
    cat > "$out/fax1_con_$con.sp" <<DECK
* FAx1 A to SN with CON at $con
.include "$models"
.include "FAx1_ASAP7_75t_R.sp"
.temp 25
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
vvdd vdd 0 0.7
vvss vss 0 0
vb b 0 0.7
vci ci 0 0
va a 0 pwl(0 0 10p 0 35p 0.7)
xdut vss vdd a b ci con sn FAx1_ASAP7_75t_R
ccon con 0 $con
csn sn 0 0.72f
.control
tran 0.5p 1.5n 0 2p
meas tran sn_rise trig v(a) val=0.35 rise=1 targ v(sn) val=0.35 rise=1
meas tran con_fall trig v(a) val=0.35 rise=1 targ v(con) val=0.35 fall=1
echo "@probe fax1 con_load=$con a_to_sn_rise=\$&sn_rise a_to_con_fall=\$&con_fall"
quit
.endc
.end
DECK
    (cd "$out" && SPICE_USERINIT_DIR=. ngspice -b "fax1_con_$con.sp" 2>&1 | grep '^@probe')
done

# NAND4xp25 A to Y at 0.50 V and 100 C, 320 ps input slew, 23.04 fF: the
# output slew against the last slew index of 320 ps
cat > "$out/nand4_0p50v.sp" <<DECK
* NAND4xp25 A to Y at 0.50 V, 100 C, last slew and load
.include "$models"
.include "NAND4xp25_ASAP7_75t_R.sp"
.temp 100
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
vvdd vdd 0 0.5
vvss vss 0 0
vb b 0 0.5
vc c 0 0.5
vd d 0 0.5
va a 0 pwl(0 0 10p 0 410p 0.5 4n 0.5 4.4n 0)
xdut vss vdd d c b a y NAND4xp25_ASAP7_75t_R
cy y 0 23.04f
.control
tran 1p 9n 0 2p
meas tran fall_slew trig v(y) val=0.45 fall=1 targ v(y) val=0.05 fall=1
meas tran rise_slew trig v(y) val=0.05 rise=1 targ v(y) val=0.45 rise=1
meas tran rise_delay trig v(a) val=0.25 fall=1 targ v(y) val=0.25 rise=1
echo "@probe nand4_0p50v fall_slew=\$&fall_slew rise_slew=\$&rise_slew rise_delay=\$&rise_delay"
quit
.endc
.end
DECK
(cd "$out" && SPICE_USERINIT_DIR=. ngspice -b nand4_0p50v.sp 2>&1 | grep '^@probe')
