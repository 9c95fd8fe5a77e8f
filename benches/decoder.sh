#!/usr/bin/env bash
#--------------------------------------------------------------------------------------------------
# decoder.sh: decoder truth-table, logic and reset benches
#--------------------------------------------------------------------------------------------------
# Failed checks are the figure `failures`, summed over the three benches; anything that cannot run,
# be read or finish exits non-zero. Works in build/decoder/bench/.
set -u -o pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
WORK="$ROOT/build/decoder/bench"
VDDD=1.2                                   # the stimulus' logic level for the sweep (any vddd will do)

die() { echo "decoder: $*" >&2; exit 1; }

command -v iverilog >/dev/null || die "iverilog not found"
command -v vvp >/dev/null || die "vvp not found"
command -v ngspice >/dev/null || die "ngspice not found"
for f in rtl/rot_table.svh rtl/rot_table.csv benches/stimulus/states.inc; do
  [ -s "$ROOT/$f" ] || die "missing $f (make rtl writes it)"
done
for f in rtl/rot_decoder.sv model/rot_model.sv benches/decoder_tb.sv benches/rot_logic_tb.sv benches/rot_reset_tb.sv; do
  [ -s "$ROOT/$f" ] || die "missing $f"
done
mkdir -p "$WORK" || die "cannot make build/decoder/bench"
rm -f "$WORK"/states.txt "$WORK"/*.vvp "$WORK"/*_tb.log "$WORK"/*_tb.iverilog.log

# ---- the stimulus include, swept over its 512 states
cat > "$WORK/states_sweep.cir" <<EOF
* decoder bench: sweep of benches/stimulus/states.inc (written by benches/decoder.sh)
.param vddd=$VDDD
Vstate state 0 0
.include ../../../benches/stimulus/states.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vstate 0 511 1
wrdata states.txt v(tag_code) v(tag_i) v(tag_q)
+ v(da0) v(da1) v(da2) v(da3) v(da4) v(da5) v(db0) v(db1) v(db2) v(db3) v(db4) v(db5)
+ v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)
quit
.endc
.end
EOF
(cd "$WORK" && ngspice -b -n states_sweep.cir > states_sweep.log 2>&1) || die "ngspice failed on the stimulus sweep (build/decoder/bench/states_sweep.log)"
grep -q -i -E '^\s*error' "$WORK/states_sweep.log" && die "ngspice reported an error (build/decoder/bench/states_sweep.log)"
[ -s "$WORK/states.txt" ] || die "ngspice wrote no build/decoder/bench/states.txt"

# ---- one Icarus bench
# simulate NAME TOP SOURCE... -- PLUSARG...: compiles and runs TOP from the project's root, and sets
# NAME_failures and NAME_checks from its last line `TOP failures=N checks=N` (TOP in capitals).
simulate() {
  local name=$1 top=$2 sources=() line rc fails checks
  shift 2
  while [ $# -gt 0 ] && [ "$1" != "--" ]; do sources+=("$ROOT/$1"); shift; done
  [ $# -gt 0 ] && shift
  iverilog -g2012 -Wall -Wno-timescale -I "$ROOT/rtl" -s "$top" -o "$WORK/$top.vvp" "${sources[@]}" \
    > "$WORK/$top.iverilog.log" 2>&1 || { cat "$WORK/$top.iverilog.log" >&2; die "iverilog failed on $top"; }
  (cd "$ROOT" && vvp -n "$WORK/$top.vvp" "$@") > "$WORK/$top.log" 2>&1
  rc=$?
  grep '^FAIL' "$WORK/$top.log" | head -20 | sed "s/^/$top: /"
  line=$(grep "^${top^^} .*failures=" "$WORK/$top.log" | tail -1)
  [ "$rc" -eq 0 ] && [ -n "$line" ] || { tail -5 "$WORK/$top.log" >&2; die "$top did not finish (build/decoder/bench/$top.log)"; }
  fails=$(sed -n 's/.*failures=\([0-9][0-9]*\).*/\1/p' <<<"$line")
  checks=$(sed -n 's/.*checks=\([0-9][0-9]*\).*/\1/p' <<<"$line")
  [ -n "$fails" ] && [ -n "$checks" ] || die "$top: result line not understood: $line"
  [ "$checks" -gt 0 ] || die "$top ran no check"
  printf -v "${name}_failures" '%s' "$fails"
  printf -v "${name}_checks" '%s' "$checks"
}

# ---- truth table, logic through the model, reset
simulate table decoder_tb rtl/rot_decoder.sv benches/decoder_tb.sv \
  -- +csv=rtl/rot_table.csv +states="$WORK/states.txt" +vddd=$VDDD
simulate logic rot_logic_tb rtl/rot_decoder.sv model/rot_model.sv benches/rot_logic_tb.sv
simulate reset rot_reset_tb rtl/rot_decoder.sv benches/rot_reset_tb.sv

echo "table_failures = $table_failures"
echo "table_checks = $table_checks"
echo "logic_failures = $logic_failures"
echo "logic_checks = $logic_checks"
echo "reset_failures = $reset_failures"
echo "reset_checks = $reset_checks"
echo "failures = $((table_failures + logic_failures + reset_failures))"
echo "checks = $((table_checks + logic_checks + reset_checks))"
exit 0                                     # failures are a figure, judged by the decoder row
