#!/bin/sh
# Deliberate test bug: writes a copy of one cell's netlist in which the transistor with the
# given gate and channel net has twice its drawn length. Used only by the doubled-length
# fault, which characterises from this copy; the kit and the product are left as they are.
# Devices are found by their nets, because the kit's SPICE and Magic's extraction number
# them differently.
set -eu
source=$1
gate=$2
net=$3
out=$4
mkdir -p "$(dirname "$out")"
awk -v gate="$gate" -v net="$net" '
  $1 ~ /^[Xx]/ && $3 == gate && ($2 == net || $4 == net) {
    for (i = 1; i <= NF; i++) if ($i ~ /^l=/) {
      value = substr($i, 3); unit = ""
      if (value ~ /u$/) { unit = "u"; sub(/u$/, "", value) }
      $i = "l=" (value * 2) unit; done++
    }
  }
  { print }
  END { if (done != 1) { print "no single transistor with gate " gate " on net " net > "/dev/stderr"; exit 1 } }
' "$source" > "$out"
