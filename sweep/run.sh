#!/usr/bin/env bash
# sweep/run.sh -- make sweep-pvt: the link bench and the block benches at the PVT points of
# sweep/pvt.toml (design review R8; the issue "crossed corners"): for every leaf block of
# signoff/lane.toml its shortest design bench (vref, dqs_rx, clkgen, srlatch, xbar_design, rdac6,
# loop_design for muxtree, demux4_design, strongarm, dly_line; frontend for pad_esd, odt and
# calsw; bgr; dac and settle for dacref), and the benches of the rows. Outside CI: a whole sweep
# takes hours of CPU. Each bench at each point is one `signoff sim sweep/pvt.toml BENCH --corner P` in
# its own folder under build/sweep/ (one ngspice thread a run, JOBS runs at once; the folders,
# with their decks and waveforms, stay out of git). For each run a small text record is kept in
# sweep/runs/POINT.BENCH.log (committed): the commit that the run was made on and whether the
# tree had uncommitted changes, the command, what `signoff sim` printed, its exit status, wall
# seconds and CPU seconds (/usr/bin/time, children included) and the machine's load. Then
# sweep/collect.py writes sweep/results.md from all the records in sweep/runs/.
#   JOBS=3            runs at once (default 3)
#   POINTS="..."      the points (default: the twelve crossed points; CI runs tt, ss and ff)
#   BENCHES="..."     the benches (default: the block benches named below and link)
#   KEEP=1            keep the records already in sweep/runs/ (a bench added later, or a sweep run
#                     in parts); without it every record is removed first
# A bench of NOT_RUN is not run: each point gets a record that says so, with the reason, until a
# later run (KEEP=1 BENCHES=that_bench) replaces it.
set -euo pipefail
cd "$(dirname "$0")/.."
export OMP_NUM_THREADS=1

crossed="ss_cold ss_cold_vqhi ss_hot_vqhi ff_hot ff_hot_lowv ff_hot_lowv_vqhi ff_cold_vqlo tt_lowv_vqhi ss_rclow ff_rchigh sf_hot fs_cold"
points=${POINTS:-$crossed}
# the short benches first, so that a sweep cut short still holds them at every point (CPU seconds
# of a run at tt, or at the crossed points for the benches swept before: frontend 1, bgr 2, vref 4,
# dqs_rx 5, clkgen 6, srlatch 7, xbar_design 16, bgr_ramp 17, rdac6 17, loop_design 21,
# demux4_design 22, settle 60, dac 60, strongarm 69, dly_line 120, offset 165, loop 300, delay
# 620, link 600 with the model's training; docs/blocks.md, "The blocks at the crossed points")
benches=${BENCHES:-"frontend bgr vref dqs_rx clkgen srlatch xbar_design bgr_ramp rdac6 loop_design demux4_design settle dac strongarm dly_line offset loop delay link"}
# bench|reason: benches of the sweep left out of this run, with the reason (none by default)
not_run=${NOT_RUN:-""}
jobs=${JOBS:-3}
out=build/sweep
rec=sweep/runs
for tool in signoff ngspice python3 git /usr/bin/time; do
    command -v "$tool" >/dev/null || { echo "sweep: $tool is not installed" >&2; exit 1; }
done
[ -x build/bin/chosel_link ] || { echo "sweep: build/bin/chosel_link is missing: run make model" >&2; exit 1; }

if [ "${KEEP:-0}" != 1 ]; then
    rm -rf "$out"
    rm -f "$rec"/*.log
fi
mkdir -p "$out" "$rec"

# the commit that the runs are made on, taken once when the sweep starts
commit=$(git rev-parse HEAD)
if [ -n "$(git status --porcelain --untracked-files=no)" ]; then
    tree="uncommitted changes"
else
    tree="clean"
fi
started=$(date -u +%Y-%m-%dT%H:%M:%SZ)
export commit tree started

# the records of the benches left out
IFS=';' read -r -a skips <<< "${not_run//$'\n'/;}"
for s in "${skips[@]}"; do
    [ -n "$s" ] || continue
    b=${s%%|*}
    why=${s#*|}
    for p in $points; do
        f="$rec/$p.$b.log"
        # a record of a real run of this bench (KEEP=1) is kept
        if [ -f "$f" ] && ! grep -q '^# not run:' "$f"; then continue; fi
        { echo "# commit $commit ($tree)"
          echo "# started $started"
          echo "# not run: $why"; } > "$f"
    done
done

# one line a run: POINT BENCH, bench by bench (the short ones first), point by point.
# Each bench runs its nominal run alone (--samples 0: a row with samples would otherwise draw its
# samples, side by side, at every point).
for b in $benches; do
    for p in $points; do echo "$p $b"; done
done > "$out/runs_now.txt"

# figures_of DIR: the lines 'name = number' of the run's own output in DIR (command.log of a
# command bench; run.log of a deck, then post.log of its post script), each name once, in order,
# written as 'name = number'. ngspice's print pads the name and the '=' with spaces
# ('skew_rise_ps        =  -2.93362e+00', the clkgen bench), and a measure may follow its value
# with where it was found ('en_low_max_v = 2.48e-05 at= 1.43e-07'): both are the figure.
figures_of() {
    local d=$1 f num='[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?'
    if [ -f "$d/command.log" ]; then
        set -- "$d/command.log"
    else
        set -- "$d/run.log" "$d/post.log"
    fi
    for f in "$@"; do
        [ -f "$f" ] || continue
        grep -E "^[A-Za-z_][A-Za-z0-9_]* *= *$num( +(at|from|to|targ|trig)= *$num)* *\$" "$f" || true
    done | sed -E 's/^([A-Za-z_][A-Za-z0-9_]*) *= *([^ ]+).*$/\1 = \2/' | awk '!seen[$1]++'
}
export -f figures_of

run_one() {
    local p=$1 b=$2
    local f="sweep/runs/$p.$b.log" tmp="build/sweep/$p.$b.out" tf="build/sweep/$p.$b.time"
    # the point's own temperature, given with --at: without it, a bench that rows of
    # signoff/lane.toml run at other temperatures (`at`, e.g. the loop bench's -40 and 105 C)
    # would also run at those
    local temp
    temp=$(python3 -c 'import sys, tomllib; c = tomllib.load(open("sweep/pvt.toml", "rb"))["corner"]; print(next(x["temp"] for x in c if x["name"] == sys.argv[1]))' "$p") \
        || { echo "sweep: no temperature for point $p in sweep/pvt.toml" >&2; return 1; }
    local cmd=(signoff sim sweep/pvt.toml "$b" --corner "$p" --at "temp=$temp" --samples 0 -j 1 --out "build/sweep/$p.$b")
    local load0 t0 rc
    load0=$(cut -d' ' -f1-3 /proc/loadavg)
    t0=$SECONDS
    if /usr/bin/time -f '%U %S %e' -o "$tf" "${cmd[@]}" > "$tmp" 2>&1; then rc=0; else rc=$?; fi
    local secs=$((SECONDS - t0)) cpu="?"
    # /usr/bin/time writes its line last (a note such as 'Command exited with non-zero status'
    # comes before it)
    if [ -s "$tf" ]; then cpu=$(tail -n 1 "$tf" | awk '{ printf "%.0f", $1 + $2 }'); fi
    { echo "# commit $commit ($tree)"
      echo "# started $started"
      echo "# command: ${cmd[*]}"
      echo "# load before: $load0"
      echo "# ---- signoff sim printed:"
      cat "$tmp"
      echo "# ----"
      # signoff sim prints a bench's first figures on one line and cuts it ('and 23 more'): every
      # figure that the run itself printed, 'name = number', from its own log
      echo "# ---- the run printed:"
      # the run's folder is named after the point, and after the point and temperature when --at
      # is given (ss_cold_temp_-40.0)
      local d
      for d in "build/sweep/$p.$b/spec/$b/$p" "build/sweep/$p.$b/spec/$b/$p"_temp_*; do
          if [ -d "$d" ]; then figures_of "$d"; fi
      done
      echo "# ----"
      echo "# exit $rc"
      echo "# seconds $secs"
      echo "# cpu_seconds $cpu"
      echo "# load after: $(cut -d' ' -f1-3 /proc/loadavg)"; } > "$f"
}
export -f run_one
xargs -P "$jobs" -L 1 bash -c 'run_one "$0" "$1"' < "$out/runs_now.txt"
python3 sweep/collect.py "$rec" sweep/pvt.toml > sweep/results.md
echo "sweep: sweep/results.md written from $(ls "$rec"/*.log | wc -l) records in $rec"
