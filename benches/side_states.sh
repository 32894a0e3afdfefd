#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/side_states.sp
run=$root/build/benches/side_states

fail() {
  echo "side_states: $*" >&2
  exit 1
}

# inputs
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
command -v ngspice >/dev/null || fail "ngspice not found"
for file in "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" \
            "$root/build/extracted/xor2_1.spice" "$root/build/extracted/xnor2_1.spice"; do
  [ -f "$file" ] || fail "missing $file (signoff extract signoff/whorlgen.toml xor2_1 xnor2_1 writes the netlists)"
done

# run folder
rm -rf "$run"
mkdir -p "$run"
cd "$run"
printf '%s\n' 'set ngbehavior=hsa' 'set ng_nomodcheck' 'set norefvalue' > .spiceinit

# ngspice exits 0 after a failed measure or a control error, so the log is searched too
status=0
ngspice -b "$deck" > run.log 2>&1 || status=$?
if [ "$status" -ne 0 ] || grep -qi -E 'error|failed' run.log; then
  grep -i -E 'error|failed' run.log >&2 || true
  fail "ngspice run failed (exit $status), log in $run/run.log"
fi

# figures and the ratio of the slower side state to the faster
awk '
  $2 == "=" && NF == 3 && $1 ~ /_ps$/ {
    if (($1 in delay) || $3 !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/) { print "bad figure: " $0 > "/dev/stderr"; bad = 1; next }
    delay[$1] = $3 + 0
  }
  $1 ~ /_ps$/ && !(NF == 3 && $2 == "=") { print "unparsed line: " $0 > "/dev/stderr"; bad = 1 }
  END {
    split("xor2_1 xnor2_1", cells, " ")
    split("A B", inputs, " ")
    split("rise fall", edges, " ")
    for (c = 1; c <= 2; c++) for (i = 1; i <= 2; i++) for (e = 1; e <= 2; e++) {
      held = inputs[3 - i]
      for (state = 0; state <= 1; state++) {
        name = cells[c] "_" inputs[i] "_" held state "_" edges[e] "_ps"
        if (!(name in delay)) { print "missing figure: " name > "/dev/stderr"; bad = 1; continue }
        # a trigger on the wrong input edge reads as about 2 ns or below zero
        if (delay[name] <= 0 || delay[name] >= 1000) { print "delay out of range: " name " = " delay[name] > "/dev/stderr"; bad = 1 }
        value[state] = delay[name]
        printf "%s = %.1f\n", name, delay[name]
        count++
      }
      if (bad) continue
      slow = value[0] > value[1] ? value[0] : value[1]
      fast = value[0] > value[1] ? value[1] : value[0]
      ratio[cells[c] "_" inputs[i] "_" edges[e] "_ratio"] = slow / fast
      order[++rows] = cells[c] "_" inputs[i] "_" edges[e] "_ratio"
    }
    if (bad || count != 16 || length(delay) != 16) exit 1
    for (r = 1; r <= rows; r++) printf "%s = %.2f\n", order[r], ratio[order[r]]
  }
' run.log || fail "figures incomplete or out of range, log in $run/run.log"
