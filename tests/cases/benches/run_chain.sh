#!/usr/bin/env bash
# usage: run_chain.sh BENCH NETLIST tt|ss RUN
# runs a chain bench in plain ngspice on a netlist of the cells, with the
# title, models, temperature and supply that signoff gives a run at the corner
set -euo pipefail

fail() {
  echo "run_chain: $*" >&2
  exit 1
}

[ $# -eq 4 ] || fail "usage: run_chain.sh BENCH NETLIST tt|ss RUN"
bench=$(realpath "$1")
netlist=$(realpath "$2")
run=$4
case $3 in
  tt) title="* run at tt, 1.8 v, 25 c"; supply=1.8; temperature=25 ;;
  ss) title="* run at ss, 1.6 v, 100 c"; supply=1.6; temperature=100 ;;
  *) fail "corner '$3' is neither tt nor ss" ;;
esac
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
command -v ngspice >/dev/null || fail "ngspice not found"

# the bench's title line gives way to the run's
rm -rf "$run"
mkdir -p "$run"
cd "$run"
printf '%s\n' 'set ngbehavior=hsa' 'set ng_nomodcheck' 'set norefvalue' > .spiceinit
{
  echo "$title"
  echo ".lib \"\$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" $3"
  echo ".temp $temperature"
  echo ".param vdd=$supply"
  echo ".include \"$netlist\""
  tail -n +2 "$bench"
} > deck.sp

# ngspice exits 0 after a failed measure, so the log is searched too
status=0
ngspice -b deck.sp > run.log 2>&1 || status=$?
if [ "$status" -ne 0 ] || grep -qi -E 'error|failed' run.log; then
  grep -i -E 'error|failed' run.log >&2 || true
  fail "ngspice run failed (exit $status), log in $run/run.log"
fi
