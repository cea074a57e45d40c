#!/usr/bin/env bash
# benches/logic.sh -- the command bench `logic` (no corners): the logic's self-checking bench.
#
#   1. build/bin/logic_bench: the Verilated rx_byte trains 8 DQ bits closed around the link model
#      and the host, on the channel of tests/cases/logic/tt, in each of its cases (tb/logic_bench.cpp:
#      a clean channel, a calibration that can't succeed, an inverted PRBS, a stuck-at-0 bit, no
#      strobe, a strobe that stops mid-sweep), each ending in its own flag within its time-out
#   2. the reset test in Icarus (tb/reset_tb.sv): no unknown output after reset
# Prints `failures` (failed checks of both) and `checks`. The programs are built by `make`
# (`make -C model link`; `make -f rtl/Makefile reset-test` builds its own); a missing one, a crash or an
# unparsed report fails the bench, never a zero.
set -euo pipefail
root=$PWD
: "${SIGNOFF_DIR:=$root/build/logic}"
mkdir -p "$SIGNOFF_DIR"
bench=$root/build/bin/logic_bench
[ -x "$bench" ] || { echo "error: $bench is missing: run make first" >&2; exit 1; }
for f in tests/cases/logic/tt/model.txt model/host/preset.txt tb/reset_tb.sv; do
    [ -s "$root/$f" ] || { echo "error: $root/$f is missing" >&2; exit 1; }
done

"$bench" "$root/tests/cases/logic/tt" "$root/model/host/preset.txt" > "$SIGNOFF_DIR/logic_bench.log" 2>&1 \
    || { echo "error: logic_bench stopped (see $SIGNOFF_DIR/logic_bench.log)" >&2; tail -5 "$SIGNOFF_DIR/logic_bench.log" >&2; exit 1; }
f1=$(awk -F' = ' '$1 == "failures" { print $2; n++ } END { if (n != 1) exit 1 }' "$SIGNOFF_DIR/logic_bench.log") \
    || { echo "error: logic_bench printed no failures line" >&2; exit 1; }
c1=$(awk -F' = ' '$1 == "checks" { print $2; n++ } END { if (n != 1) exit 1 }' "$SIGNOFF_DIR/logic_bench.log") \
    || { echo "error: logic_bench printed no checks line" >&2; exit 1; }
[ "$c1" -gt 0 ] || { echo "error: logic_bench made no check" >&2; exit 1; }

# the reset test: PASS or FAIL is one check; anything else (it did not run) fails the bench
make -s -C "$root" -f rtl/Makefile reset-test > "$SIGNOFF_DIR/reset_test.log" 2>&1 || true
if grep -q '^reset_test: PASS' "$SIGNOFF_DIR/reset_test.log"; then f2=0
elif grep -q '^reset_test: FAIL' "$SIGNOFF_DIR/reset_test.log"; then f2=1
else echo "error: the reset test did not run (see $SIGNOFF_DIR/reset_test.log)" >&2; exit 1
fi
grep -E '^(FAIL|case)' "$SIGNOFF_DIR/logic_bench.log" > "$SIGNOFF_DIR/bench.log" || true
echo "failures = $((f1 + f2))"
echo "checks = $((c1 + 1))"
# the bench's CPU minutes (its shell and the programs it waited for; L8)
# (`times` in this shell, not in a pipe, whose subshell would count only itself)
times > "$SIGNOFF_DIR/times.txt"
awk 'function s(x,  a) { split(x, a, /[ms]/); return a[1] * 60 + a[2] }
    { t += s($1) + s($2); n++ } END { if (n != 2) exit 1; printf "cpu_min = %.2f\n", t / 60 }' "$SIGNOFF_DIR/times.txt"
