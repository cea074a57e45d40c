#!/usr/bin/env bash
# sweep/run.sh -- make sweep-pvt: the link bench and the key block benches at 15 PVT points
# (design review R8; the issue "crossed corners"). Outside CI: it takes about an hour of the
# machine's 8 cores. Each bench at each point is one `signoff sim sweep/pvt.toml BENCH --corner P`
# in its own folder under build/sweep/ (one ngspice thread a run, JOBS runs at once); its output
# and exit status are kept, and sweep/collect.py writes sweep/results.md from them, failures too.
#   JOBS=8 (default)  runs at once
#   POINTS="..."      the points (default: all 15)
#   BENCHES="..."     the benches (default: link and the block benches named below)
#   KEEP=1            keep the runs already in build/sweep (a sweep run in parts), and collect all
set -euo pipefail
cd "$(dirname "$0")/.."
export OMP_NUM_THREADS=1

points=${POINTS:-"tt ss ff ss_cold ss_cold_vqhi ss_hot_vqhi ff_hot ff_hot_lowv ff_hot_lowv_vqhi ff_cold_vqlo tt_lowv_vqhi ss_rclow ff_rchigh sf_hot fs_cold"}
benches=${BENCHES:-"link dac offset_design delay loop bgr bgr_ramp settle"}
jobs=${JOBS:-8}
out=build/sweep
[ "${KEEP:-0}" = 1 ] || rm -rf "$out"
mkdir -p "$out"
for tool in signoff ngspice python3; do
    command -v "$tool" >/dev/null || { echo "sweep: $tool is not installed" >&2; exit 1; }
done
[ -x build/bin/chosel_link ] || { echo "sweep: build/bin/chosel_link is missing: run make model" >&2; exit 1; }

# one line a run: POINT BENCH; the offset bench takes 5 mismatch samples a point (20 in CI at
# the three locked corners), one after the other, the others their nominal run alone (--samples 0:
# a row with samples would otherwise draw its samples, side by side, at every point)
for p in $points; do
    for b in $benches; do echo "$p $b"; done
done > "$out/runs_now.txt"
run_one() {
    local p=$1 b=$2 extra=(--samples 0)
    [ "$b" = offset_design ] && extra=(--samples 5 -j 1)
    local t0=$SECONDS
    if signoff sim sweep/pvt.toml "$b" --corner "$p" "${extra[@]}" --out "build/sweep/$p.$b" \
        > "build/sweep/$p.$b.log" 2>&1; then rc=0; else rc=$?; fi
    echo "$rc $((SECONDS - t0))" > "build/sweep/$p.$b.rc"
}
export -f run_one
xargs -P "$jobs" -L 1 bash -c 'run_one "$0" "$1"' < "$out/runs_now.txt"
cat "$out/runs_now.txt" >> "$out/runs.txt"
python3 sweep/collect.py "$out" sweep/pvt.toml > sweep/results.md
echo "sweep: sweep/results.md written from $(wc -l < "$out/runs.txt") runs"
