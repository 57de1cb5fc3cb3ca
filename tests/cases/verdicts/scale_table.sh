#!/bin/sh
# Planted fault for a recorded signoff report: every table TABLE (cell_rise, rise_transition,
# ...) under output pin PIN scaled by FACTOR, and nothing else changed.
# Usage: sh tests/cases/verdicts/scale_table.sh IN.lib OUT.lib PIN TABLE FACTOR
set -e
awk -v want="$3" -v table="$4" -v by="$5" '
  /^ *pin \("/ { pin = $0; sub(/^ *pin \("/, "", pin); sub(/"\).*/, "", pin) }
  pin == want && index($0, table " (") { factor = by }
  factor && /^ *}/ { factor = 0 }
  factor && /"[-0-9.]+(, [-0-9.]+)*"/ && !/index_/ {
    line = $0; out = ""
    while (match(line, /"[-0-9.]+(, [-0-9.]+)*"/)) {
      n = split(substr(line, RSTART + 1, RLENGTH - 2), v, ", ")
      s = ""
      for (k = 1; k <= n; k++) s = s (k > 1 ? ", " : "") sprintf("%.6f", v[k] * factor)
      out = out substr(line, 1, RSTART) s "\""
      line = substr(line, RSTART + RLENGTH)
    }
    print out line; next
  }
  { print }
' "$1" > "$2"
