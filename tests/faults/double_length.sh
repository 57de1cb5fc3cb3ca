#!/bin/sh
# Deliberate test bug: writes a copy of the kit's sky130_fd_sc_hd netlist in which one
# transistor of sky130_fd_sc_hd__dfrtp_1 has twice its drawn length. Used only by the
# doubled-length fault, which characterises from this copy; the kit and the product are
# left as they are.
set -eu
device=$1
kit="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
out=build/fault/sky130_fd_sc_hd.spice
mkdir -p build/fault
awk -v device="$device" '
  $1 == ".subckt" { inside = ($2 == "sky130_fd_sc_hd__dfrtp_1") }
  inside && $1 == device {
    for (i = 1; i <= NF; i++) if ($i ~ /^l=/) { sub(/^l=/, "", $i); sub(/u$/, "", $i); $i = "l=" ($i * 2) "u"; done++ }
  }
  { print }
  END { if (done != 1) { print "no single length on " device " of sky130_fd_sc_hd__dfrtp_1" > "/dev/stderr"; exit 1 } }
' "$kit" > "$out"
