#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/eq2_topology.sp
cdl=$root/cells/eq2_1/eq2_1.cdl
run=$root/build/benches/eq2_topology
corners="tt_025C_1v80 ss_100C_1v60"

fail() {
  echo "eq2_topology: $*" >&2
  exit 1
}

# each chain's mean stage delay and slowest stage, then the slowest of each, from
# the logs in a run folder
figures() {
  local folder=$1 corner log
  for corner in $corners; do
    log=$folder/$corner/run.log
    [ -f "$log" ] || fail "missing $log"
    awk -v corner="$corner" '
      $2 == "=" && NF == 3 && $1 ~ /_ps$/ {
        if (($1 in value) || $3 !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/) { print "bad figure: " $0 > "/dev/stderr"; bad = 1; next }
        value[$1] = $3 + 0
        next
      }
      $1 ~ /_ps$/ { print "unparsed line: " $0 > "/dev/stderr"; bad = 1 }
      END {
        split("a0p0 a0p1 a1p0 a1p1 b0p0 b0p1 b1p0 b1p1", chains, " ")
        for (c = 1; c <= 8; c++) {
          chain = chains[c]
          for (stage = 1; stage <= 4; stage++)
            for (e = 1; e <= 2; e++) {
              name = chain "_" stage "_" (e == 1 ? "first" : "second") "_ps"
              # a crossing in the wrong window reads as about 4 ns or below zero
              if (!(name in value)) { print "missing figure: " name > "/dev/stderr"; bad = 1 }
              else if (value[name] <= 0 || value[name] >= 2000) { print "delay out of range: " name " = " value[name] > "/dev/stderr"; bad = 1 }
            }
          for (k = 1; k <= 2; k++) {
            name = chain (k == 1 ? "_stage_ps" : "_worst_ps")
            if (!(name in value)) { print "missing figure: " name > "/dev/stderr"; bad = 1; continue }
            printf "%s %s = %.1f\n", corner, name, value[name]
          }
          if (value[chain "_stage_ps"] > slowest_chain) slowest_chain = value[chain "_stage_ps"]
          if (value[chain "_worst_ps"] > slowest_stage) slowest_stage = value[chain "_worst_ps"]
        }
        if (bad || length(value) != 80) exit 1
        printf "%s slowest_chain_stage_ps = %.1f\n", corner, slowest_chain
        printf "%s slowest_stage_ps = %.1f\n", corner, slowest_stage
      }
    ' "$log" || fail "figures incomplete or out of range, log in $log"
  done
}

case "${1:-}" in
  "") ;;
  --figures)
    [ $# -eq 2 ] || fail "usage: benches/eq2_topology.sh [--figures RUN_FOLDER]"
    figures "$2"
    exit 0
    ;;
  *) fail "usage: benches/eq2_topology.sh [--figures RUN_FOLDER]" ;;
esac

# inputs
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
command -v ngspice >/dev/null || fail "ngspice not found"
models=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
for file in "$models" "$deck" "$cdl"; do
  [ -f "$file" ] || fail "missing $file"
done

# one run folder for each corner; the kit's devices are subcircuits, so each
# M line of the schematic becomes an X call
rm -rf "$run"
for corner in $corners; do
  case $corner in
    tt_025C_1v80) process=tt temp=25 vdd=1.8 ;;
    ss_100C_1v60) process=ss temp=100 vdd=1.6 ;;
  esac
  mkdir -p "$run/$corner"
  printf '%s\n' 'set ngbehavior=hsa' 'set ng_nomodcheck' 'set norefvalue' > "$run/$corner/.spiceinit"
  printf '.lib "%s" %s\n.temp %s\n.param vdd=%s\n' "$models" "$process" "$temp" "$vdd" > "$run/$corner/corner.spice"
  sed 's/^M/X/' "$cdl" > "$run/$corner/eq2_1.spice"
  cp "$deck" "$run/$corner/deck.sp"
done

# both corners side by side; ngspice exits 0 after a failed measure or a
# control error, so each log is searched too
pids=()
for corner in $corners; do
  (cd "$run/$corner" && ngspice -b deck.sp > run.log 2>&1) &
  pids+=($!)
done
status=0
for pid in "${pids[@]}"; do
  wait "$pid" || status=1
done
for corner in $corners; do
  log=$run/$corner/run.log
  if [ "$status" -ne 0 ] || grep -qi -E 'error|failed' "$log"; then
    grep -i -E 'error|failed' "$log" >&2 || true
    fail "ngspice run failed at $corner, log in $log"
  fi
done

figures "$run"
