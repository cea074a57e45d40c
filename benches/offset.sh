#!/usr/bin/env bash
# benches/offset.sh -- the command bench `offset`: the eight slicers' offsets before and after trim
# (rows offset_residual, offset_before_trim), one mismatch sample a run; in CI at tt, ss and ff,
# 20 samples each (signoff/lane.toml).
#
# The decks and the method are benches/blocks/gen_offset.py's (its docstring). Three passes:
#   1. offset_dc.sp: the whole circuit with cal = 0 and the driver at 0 and at VDDQ (a DC sweep):
#      vref's code for the run by the eye's middle at DC (gen_offset.py's eye_middle_vref_code),
#      printed with din's two levels (vref_code, din_lo_v, din_hi_v, din_mid_v); then, reset to
#      the calibration's start at that code, one cold op for vref's taps (the check below);
#   2. offset_op.sp: the whole circuit at the calibration's start, vref at that code, one op from
#      a cold start (source stepping), `print all` into offset_op.txt, and vref_v;
#      where source stepping finds no operating point in 1 or 2, the deck's _gmin copy runs in its
#      place (solve, below); no deck takes ngspice's transient operating point;
#   3. offset_run.sp (one charge tolerance at every corner, gen_offset.py's CHGTOL): the same
#      circuit with bgr's and dacref's nodes and the nets vbg, ibias_dac,
#      vref, vhi and vlo held by .ic at that solution (benches/nodeset.sh), so that each of its
#      transients' operating points converges in a few Newton iterations; the calibration and the
#      three searches.
# The decks include the same header and the same circuit in the same order, so under --samples
# they draw the same mismatch sample, and the held values are that sample's own solution.
#
# Any ngspice error, a missing file or a missing figure ends the bench non-zero.
# Figures (mV unless named): before_mv, residual_mv; cal_sS (codes), before_sS, res_cC_sS, res_cC,
# step_cC (the search's resolution: the largest distance between the two din levels around a
# trip), vref_cal and vref_cC (V), vref_code, din_lo_v, din_hi_v, din_mid_v and vref_v (V), cpu_min. Each slicer's threshold at the first operating point
# of both decks is compared (the decks' mismatch draws; th_sS in offset_run.log), and vref's 64 taps
# of offset_dc.sp and offset_op.sp.
set -euo pipefail

root=$PWD
: "${SIGNOFF_DIR:?run through signoff}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
: "${SIGNOFF_VDD:?}" "${SIGNOFF_VDDQ:?}"
for f in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root/benches/nodeset.sh" "$root/benches/lib.sh" "$root/benches/blocks/gen_offset.py"; do
    [ -s "$f" ] || { echo "error: $f is missing" >&2; exit 1; }
done
# shellcheck source=benches/nodeset.sh
source "$root/benches/nodeset.sh"
# spice (ngspice's notes into NAME.err, apart from the figures' lines) and cpu_min:
# shellcheck source=benches/lib.sh
source "$root/benches/lib.sh"
cd "$SIGNOFF_DIR"

gen() { python3 "$root/benches/blocks/gen_offset.py" "$@" "$root" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" \
    "$SIGNOFF_VDD" "$SIGNOFF_VDDQ"; }
# solve NAME [OUT...]: runs NAME.sp (its operating points by Newton, then source stepping); where
# ngspice finds no operating point that way, runs NAME_gmin.sp (the same deck, gmin stepping before
# the source stepping) in its place: its log and notes become NAME.log and NAME.err, the first
# attempt's are kept as NAME_src.log and NAME_src.err. Neither falls back to ngspice's transient
# operating point, whose state is not a DC solution (gen_offset.py, HOMOTOPY;
# docs/notes/offset-bench-op-fallback.md). Any other failure ends the bench.
solve() {
    local name=$1; shift
    if (spice "$name" "$@") 2> "$name.try"; then rm -f "$name.try"; return; fi
    if ! grep -q 'operating point could not be simulated' "$name.err"; then cat "$name.try" >&2; exit 1; fi
    rm -f "$name.try"
    echo "offset: $name.sp found no operating point by source stepping; ${name}_gmin.sp in its place"
    mv "$name.log" "${name}_src.log"; mv "$name.err" "${name}_src.err"
    spice "${name}_gmin" "$@"
    cp "${name}_gmin.log" "$name.log"; cp "${name}_gmin.err" "$name.err"
}

gen
solve offset_dc
# vref's code for the run, chosen by offset_dc.sp (the eye's middle at DC, gen_offset.py's
# eye_middle_vref_code), and the levels it was chosen from: each printed once, and numeric
awk '
    $2 == "=" && NF == 3 && $1 ~ /^(vref_code|din_lo_v|din_hi_v|din_mid_v)$/ {
        if ($3 !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) { print "error: offset: " $0 " is not a number" > "/dev/stderr"; bad = 1 }
        if ($1 in f) { print "error: offset: " $1 " printed twice" > "/dev/stderr"; bad = 1 }
        f[$1] = $3; print
    }
    END {
        split("vref_code din_lo_v din_hi_v din_mid_v", need, " ")
        for (i in need) if (!(need[i] in f)) { print "error: offset: no figure " need[i] " in offset_dc.log" > "/dev/stderr"; bad = 1 }
        if (!bad && (f["vref_code"] !~ /^[0-9]+$/ || f["vref_code"] > 63)) { print "error: offset: vref code " f["vref_code"] " is not one of 0..63" > "/dev/stderr"; bad = 1 }
        exit bad
    }' offset_dc.log > offset_vref.txt
cat offset_vref.txt
gen --vref "$(awk '$1 == "vref_code" { print $3 }' offset_vref.txt)"
solve offset_op offset_op.txt
# offset_dc.sp must have drawn the same mismatch sample as offset_op.sp: vref's 64 taps within
# 10 uV of each other in both, each read in the same state (cal = 1, the driver parked at VDDQ,
# vref at the chosen code) from a cold op (offset_dc.sp's last op, after its reset: gen_offset.py's
# taps_for_check; another sample's draw moves vref by about 1 mV, its sigma at tt). Read at the DC
# sweep's first point (cal = 0, din low) they stood 31.4 uV apart at sf, 105 C: the shunt's off
# leakage out of vref (docs/notes/offset-taps-check-state.md)
awk '
    FNR == NR { if ($2 == "=" && $1 ~ /^xvref\.t[0-9]+$/) { sub(/^xvref\.t/, "", $1); op[$1] = $3 } next }
    $1 ~ /^tap_[0-9]+$/ && $2 == "=" {
        k = substr($1, 5); n++
        if (!(k in op)) { print "error: offset: no tap " k " of vref in offset_op.txt" > "/dev/stderr"; bad = 1; next }
        d = $3 - op[k]; if (d < 0) d = -d
        if (d > dmax) dmax = d
        if (d > 1e-5) { printf "error: offset: vref tap %s %s V in offset_dc.sp, %s V in offset_op.sp: the decks drew different samples\n", k, $3, op[k] > "/dev/stderr"; bad = 1 }
    }
    END { if (n != 64) { print "error: offset: " n " taps of 64 to check" > "/dev/stderr"; bad = 1 }
          printf "offset: vref taps of offset_dc.sp and offset_op.sp within %.1f uV\n", dmax * 1e6; exit bad }' offset_op.txt offset_dc.log
# vref at the chosen code, in the solution that the run holds
awk '$1 == "vref_v" && $2 == "=" && NF == 3 { print; n++ } END { if (n != 1) { print "error: offset: no vref_v in offset_op.log" > "/dev/stderr"; exit 1 } }' offset_op.log
# held: the references' nets and their amplifiers' nodes; not the nodes inside their resistors
# (names with an .xr*. level), which Newton solves in one step from their ends, since each held node
# costs every operating-point iteration a pass over the circuit's nodes
# (docs/notes/offset-bench-minute.md)
nodesets offset_op.txt '^(xbgr\.|xdacref\.|vbg$|ibias_dac$|vref$|vhi$|vlo$)' ic \
    | grep -Ev '^\.ic v\([^)]*\.xr[^.)]*\.' > offset_ic.inc
spice offset_run

# Both decks must have drawn the same mismatch sample: each slicer's threshold (not held) at the
# run's first operating point, the same state as offset_op.sp's, within 10 uV of that deck's.
awk '
    FNR == NR { if ($2 == "=" && $1 ~ /^xs[0-7]\.th$/) { sub(/^xs/, "", $1); sub(/\.th$/, "", $1); op[$1] = $3 } next }
    $1 ~ /^th_s[0-7]$/ && $2 == "=" {
        s = substr($1, 5); n++
        if (!(s in op)) { print "error: offset: no threshold of slicer " s " in offset_op.txt" > "/dev/stderr"; bad = 1; next }
        d = $3 - op[s]; if (d < 0) d = -d
        if (d > 1e-5) { printf "error: offset: slicer %s threshold %s V in the run, %s V in offset_op.sp: the decks drew different samples\n", s, $3, op[s] > "/dev/stderr"; bad = 1 }
    }
    END { if (n != 8) { print "error: offset: " n " thresholds of 8 to check" > "/dev/stderr"; bad = 1 } exit bad }' offset_op.txt offset_run.log

# The figures: every one of them must be there, once, and numeric.
awk '
    BEGIN { split("1 31 62", cs, " ") }
    $2 == "=" && NF == 3 && $1 ~ /^(cal_s[0-7]|before_s[0-7]|res_c[0-9]+(_s[0-7])?|step_c[0-9]+|vref_c(al|[0-9]+)|before_mv|residual_mv|step_mv)$/ {
        if ($3 !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) { print "error: offset: " $0 " is not a number" > "/dev/stderr"; bad = 1 }
        if ($1 in f) { print "error: offset: " $1 " printed twice" > "/dev/stderr"; bad = 1 }
        f[$1] = $3; print
    }
    END {
        need["before_mv"]; need["residual_mv"]; need["step_mv"]; need["vref_cal"]
        for (s = 0; s < 8; s++) { need["cal_s" s]; need["before_s" s] }
        for (i = 1; i <= 3; i++) {
            need["res_c" cs[i]]; need["step_c" cs[i]]; need["vref_c" cs[i]]
            for (s = 0; s < 8; s++) need["res_c" cs[i] "_s" s]
        }
        for (n in need) if (!(n in f)) { print "error: offset: no figure " n > "/dev/stderr"; bad = 1 }
        if (bad) exit 1
    }' offset_run.log
# the lines that name a slicer reported at a search's end, or not monotonic, go to the run's log
grep -E '^offset: slicer' offset_run.log || true
cpu_min
