#!/usr/bin/env bash
# Decoder bench (row decoder): rot_decoder's RTL against the quadrant truth table of
# benches/decoder_tb.sv, and the static benches' stimulus (benches/stimulus/states.inc, swept by ngspice)
# against the RTL's registered outputs and the same truth table.
#
#   bash benches/decoder.sh           (from the project's root; `make decoder`)
#
# Prints `failures = N` and `checks = N`. Exits non-zero when anything cannot run or be read or when no
# check ran; failed checks are the figure (the decoder row's limit is 0). Works in build/decoder/bench/.
set -u -o pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
WORK="$ROOT/build/decoder/bench"
VDDD=1.2                                   # the stimulus' logic level for the sweep (any vddd will do)

die() { echo "decoder: $*" >&2; exit 1; }

command -v iverilog >/dev/null || die "iverilog not found"
command -v vvp >/dev/null || die "vvp not found"
command -v ngspice >/dev/null || die "ngspice not found"
for f in rtl/rot_decoder.sv rtl/rot_table.svh rtl/rot_table.csv benches/stimulus/states.inc benches/decoder_tb.sv; do
  [ -s "$ROOT/$f" ] || die "missing $f (make rtl writes the generated ones)"
done
mkdir -p "$WORK" || die "cannot make build/decoder/bench"
rm -f "$WORK/states.txt" "$WORK/decoder_tb.vvp" "$WORK/decoder_tb.log"

# 1. the stimulus include, swept over its 512 states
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

# 2. the RTL bench
iverilog -g2012 -Wall -Wno-timescale -I "$ROOT/rtl" -s decoder_tb -o "$WORK/decoder_tb.vvp" \
  "$ROOT/rtl/rot_decoder.sv" "$ROOT/benches/decoder_tb.sv" > "$WORK/iverilog.log" 2>&1 \
  || { cat "$WORK/iverilog.log" >&2; die "iverilog failed"; }
(cd "$ROOT" && vvp -n "$WORK/decoder_tb.vvp" +csv=rtl/rot_table.csv +states="$WORK/states.txt" +vddd=$VDDD) \
  > "$WORK/decoder_tb.log" 2>&1
rc=$?
grep '^FAIL' "$WORK/decoder_tb.log" | head -20
line=$(grep '^DECODER_TB ' "$WORK/decoder_tb.log" | tail -1)
[ "$rc" -eq 0 ] && [ -n "$line" ] || { tail -5 "$WORK/decoder_tb.log" >&2; die "the simulation did not finish (build/decoder/bench/decoder_tb.log)"; }
failures=$(sed -n 's/.*failures=\([0-9][0-9]*\).*/\1/p' <<<"$line")
checks=$(sed -n 's/.*checks=\([0-9][0-9]*\).*/\1/p' <<<"$line")
[ -n "$failures" ] && [ -n "$checks" ] || die "result line not understood: $line"
echo "failures = $failures"
echo "checks = $checks"
[ "$checks" -gt 0 ] || die "no check ran"
exit 0                                     # failures are a figure, judged by the decoder row
