#!/bin/sh
# Writes an ngspice script that sets optran_n to the number of times ngspice has fallen back to a
# transient operating point so far in this run ("Transient op started" in its log), for the benches'
# operating-point guard (benches/include/op_guard.ngs; design review R18).
# Usage: sh optran_count.sh LOG OUT.ngs. A missing log is an error, never a zero.
log="$1"
out="$2"
if [ ! -f "$log" ]; then
  echo "optran_count.sh: no log $log" >&2
  printf '*ng_script\nset optran_n = 1000000000\n' > "$out"
  exit 1
fi
n=$(grep -c "Transient op started" "$log")
printf '*ng_script\nset optran_n = %s\n' "$n" > "$out"
