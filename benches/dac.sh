#!/usr/bin/env bash
# benches/dac.sh -- the command bench `dac`: the threshold DAC over its 64 codes on the lane's
# references (rows dac_range, dac_step, and the second review's dac_step_mismatch and
# dac_range_mismatch under --samples).
#
# The circuit: bgr, vref, dacref and the eight rdac6 ladders wired as in cells/rx_lane.spice (vhi
# and vlo shared by the eight ladders, with the lane's wire loads). Ladder 0's code comes from a
# code source through bench sources (B) that turn it into the six code bits at 0 / vdd; ladders 1
# to 7 follow it (all eight ladders swept together: their current from vhi then changes together,
# up to 2.8 uA, the worse load for dacref; docs/notes/dacref-dc-sweep.md).
# Cases: vref at its reset code 34, all 64 codes (one dc sweep of the code source 0..63); vref at
# its lowest and highest codes, 0 and 63, codes 0, 31, 32 and 63 only (two short dc sweeps), for
# the reach and the centring where dacref's outputs are nearest the supplies.
#
# How it runs (two passes a case). signoff runs ngspice in its HSPICE compatibility mode, in which
# every op, and every point of a dc sweep, is solved from scratch; from a cold start dacref's
# two-stage amplifiers make Newton's method cycle, and each point falls back to gmin stepping
# (about 7 CPU-minutes a run at tt when each code was solved so; docs/notes/dac-bench-nodesets.md).
# So for each vref code:
#   1. op_vrNN.sp: the same circuit at that vref code and ladder code 32, one op (solved once
#      through the fallbacks), `print all` into op_vrNN.txt;
#   2. dac_vrNN.sp: the same circuit with the nodes of xbgr and xdacref and the nets vbg,
#      ibias_dac, vref, vhi and vlo set by .nodeset to that solution (benches/nodeset.sh), and the
#      case's dc sweeps; each point then converges from the node sets. The ladders' current moves
#      vhi and vlo by microvolts only, so one op serves all 64 codes; vref's code moves dacref's
#      nodes by up to 0.2 V, so each vref code has its own op.
# Both passes include the same header (models, corner, .option seed), so under --samples they draw
# the same mismatch sample, and the node sets are that sample's own solution. A node set only
# starts Newton's method: the points are solved to the sweeps' tolerances (sweep_opts below), and
# at tt, ss and ff the range and step equal, to the digits printed there, those of the deck that
# solved each code from a cold start (docs/notes/dac-bench-nodesets.md).
#
# Before each code is read its value is a sentinel; a code that has no point, or whose point is not
# that code, stops the run with an ngspice error naming the case and the code (design review, R12),
# and any ngspice error, missing file or missing figure ends the bench non-zero.
#
# Figures (each the worst over the cases):
#   range_mv        min(vref - v(code 0), v(code 63) - vref)              (row dac_range, min 180)
#   step_mv         largest adjacent step, vref code 34                   (row dac_step, max 6)
#   step_min_mv     smallest adjacent step, vref code 34
#   lsb_mv          (v63 - v0) / 63, the end-point LSB, vref code 34
#   full_scale_mv   (v63 - v0) x 64 / 63: 64 end-point LSB (the case of largest |fs_err_pct|)
#   fs_err_pct      full_scale_mv against 64 x 5.86 mV x 1.2 / 1.2 (vbg nominal), signed, the
#                   case of largest magnitude
#   centring_mv     (v31 + v32) / 2 - vref, signed, the case of largest magnitude
#   dnl_pct         largest |step / lsb - 1| in % of the end-point LSB, vref code 34
#   i_dacref_ua     dacref's current from vdd (its own source), largest over the codes; the 10 uA
#                   of ibias_dac is the bandgap's and not in it
#   vbg_v           the bandgap voltage
#   cpu_min         the bench's CPU minutes (ngspice's and the script's)
# Per case: range_vrNN_mv, full_scale_vrNN_mv, fs_err_vrNN_pct, centring_vrNN_mv,
# i_dacref_vrNN_ua, vref_vrNN_v; at vref code 34 also step_vr34_mv, step_min_vr34_mv,
# lsb_vr34_mv, dnl_vr34_pct, vbg_vr34_v and vref_var_vr34_uv (vref's spread over the 64 codes).
#
# Its CPU time, against the same sweeps solved from a cold start, and a mismatch sample's: docs/notes/
# dac-bench-nodesets.md and the README's table of CPU minutes.
set -euo pipefail

root=$PWD
: "${SIGNOFF_DIR:?run through signoff}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
for f in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root/benches/nodeset.sh" "$root/benches/lib.sh"; do
    [ -s "$f" ] || { echo "error: $f is missing" >&2; exit 1; }
done
# shellcheck source=benches/nodeset.sh
source "$root/benches/nodeset.sh"
# spice, cpu_min and refs_netlist:
# shellcheck source=benches/lib.sh
source "$root/benches/lib.sh"
cd "$SIGNOFF_DIR"

# circuit VR: the bench's circuit with vref at code VR (0..63); ladder 0's code from the source
# Vcode (at 32 until a deck sweeps it), ladders 1 to 7 on the same code.
circuit() {
    local vr=$1 b
    cat <<'EOF'
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}
* dacref's own supply, so that its current is read alone
Vvdd_r vdd_r 0 {vdd}

* ---- references, as in rx_lane
EOF
    refs_netlist 0 vdd_r
    cat <<'EOF'
Cw_vref vref 0 20f
Cw_vhi vhi 0 40f
Cw_vlo vlo 0 40f
EOF
    echo "* vref code $vr"
    for b in 5 4 3 2 1 0; do
        if (( (vr >> b) & 1 )); then echo "Vvr$b vr$b 0 {vdd}"; else echo "Vvr$b vr$b 0 0"; fi
    done
    cat <<'EOF'

* ---- code of the ladders, from the code source
Vcode code 0 32
Bc0 c0 0 V = {vdd}*(floor(v(code)+0.25) - 2*floor((v(code)+0.25)/2))
Bc1 c1 0 V = {vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
Bc2 c2 0 V = {vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
Bc3 c3 0 V = {vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
Bc4 c4 0 V = {vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
Bc5 c5 0 V = {vdd}*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))

* ---- the eight ladders on vhi and vlo, each with its slicer's 4 fF of wire at the output
EOF
    for b in 0 1 2 3 4 5 6 7; do
        echo "xd$b c5 c4 c3 c2 c1 c0 vhi vlo th$b vdd 0 rdac6"
    done
    for b in 0 1 2 3 4 5 6 7; do
        echo "Cw_th$b th$b 0 4f"
    done
}

# The sweeps' tolerances. Started from node sets, Newton's method stops as soon as the default
# tolerances (reltol 1e-3) are met, which left each code's output up to about 1 uV from the point
# that gmin stepping reaches: at tt the largest step read 5.92407 mV against 5.92472 mV, the DNL
# 0.852 against 0.863%. With reltol 1e-5 and vntol 1e-8 the figures equal those of reltol 1e-6
# (vntol 1e-9, abstol 1e-14) to every printed digit, at the same CPU time.
sweep_opts=".option reltol=1e-5 vntol=1e-8"

# The nodes given node sets: the references' inner nodes and the nets between them.
ns_pattern='^(xbgr\.|xdacref\.|vbg$|ibias_dac$|vref$|vhi$|vlo$)'

# The sweep of vref code 34: all 64 codes, with the code-34 figures.
sweep34() {
    cat <<'EOF'
dc vcode 0 63 1
let npts = length(v(th0))
let vo = vector(64)
let k = 0
while k < 64
  * sentinel, replaced only by this code's own point
  let lvl = -1
  if k < npts
    if abs(v(code)[k] - k) < 0.01
      let lvl = v(th0)[k]
    end
  end
  if lvl < 0
    echo "dac: no operating point at vref code 34, code $&k"
    let fail = dac_no_point_vr34_code_$&k
  end
  let vo[k] = lvl
  let k = k + 1
end
let vr_v = v(vref)[0]
* vref must not move with the DAC code: its spread over the sweep is printed
let vref_var_uv = 1e6*(vecmax(v(vref)) - vecmin(v(vref)))
let rng = 1000*min(vr_v - vo[0], vo[63] - vr_v)
let lsb = 1000*(vo[63] - vo[0])/63
let smax = -1e9
let smin = 1e9
let k = 1
while k < 64
  let st = 1000*(vo[k] - vo[k-1])
  if st > smax
    let smax = st
  end
  if st < smin
    let smin = st
  end
  let k = k + 1
end
let dnl = 100*max(smax/lsb - 1, 1 - smin/lsb)
let fs = lsb*64
let fse = 100*(fs/(64*5.86) - 1)
let cen = 1000*((vo[31] + vo[32])/2 - vr_v)
let idr = -1e6*vecmin(i(vvdd_r))
let vb = v(vbg)[0]
echo "vref_vr34_v = $&vr_v"
echo "vref_var_vr34_uv = $&vref_var_uv"
echo "range_vr34_mv = $&rng"
echo "step_vr34_mv = $&smax"
echo "step_min_vr34_mv = $&smin"
echo "lsb_vr34_mv = $&lsb"
echo "full_scale_vr34_mv = $&fs"
echo "fs_err_vr34_pct = $&fse"
echo "centring_vr34_mv = $&cen"
echo "dnl_vr34_pct = $&dnl"
echo "i_dacref_vr34_ua = $&idr"
echo "vbg_vr34_v = $&vb"
EOF
}

# The sweeps of vref code 00 or 63: codes 0, 31, 32 and 63.
# dc_pair A B: a dc sweep of the code source over codes A and B alone, each code's level into the
# variable vA or vB (two digits), left at its sentinel unless the point is that code's own.
dc_pair() {
    local a=$1 b=$2
    printf 'dc vcode %d %d %d\n' "$a" "$b" $((b - a))
    printf 'if length(v(th0)) = 2\n'
    printf '  if abs(v(code)[0] - %d) < 0.01\n    let x = v(th0)[0]\n    set v%02d = $&x\n  end\n' "$a" "$a"
    printf '  if abs(v(code)[1] - %d) < 0.01\n    let x = v(th0)[1]\n    set v%02d = $&x\n  end\n' "$b" "$b"
    printf 'end\n'
}

sweep_ends() {
    local vr=$1
    cat <<EOF
* sentinels, replaced only by each code's own point (variables: each dc makes a new plot)
set v00 = -1
set v63 = -1
set v31 = -1
set v32 = -1
EOF
    dc_pair 0 63
    sed "s/@VR@/$vr/g" <<'EOF'
let x = v(vref)[0]
set vrv = $&x
let x = -1e6*vecmin(i(vvdd_r))
set i1 = $&x
EOF
    dc_pair 31 32
    sed "s/@VR@/$vr/g" <<'EOF'
if $v00 < 0 | $v63 < 0 | $v31 < 0 | $v32 < 0
  echo "dac: no operating point at vref code @VR@ for code 0, 31, 32 or 63"
  let fail = dac_no_point_vr@VR@
end
let vr_v = $vrv
let v00 = $v00
let v63 = $v63
let v31 = $v31
let v32 = $v32
let i1 = $i1
let rng = 1000*min(vr_v - v00, v63 - vr_v)
let fs = 1000*(v63 - v00)*64/63
let fse = 100*(fs/(64*5.86) - 1)
let cen = 1000*((v31 + v32)/2 - vr_v)
let idr = max(i1, -1e6*vecmin(i(vvdd_r)))
echo "vref_vr@VR@_v = $&vr_v"
echo "range_vr@VR@_mv = $&rng"
echo "full_scale_vr@VR@_mv = $&fs"
echo "fs_err_vr@VR@_pct = $&fse"
echo "centring_vr@VR@_mv = $&cen"
echo "i_dacref_vr@VR@_ua = $&idr"
EOF
}

: > figures.txt
for vr in 34 00 63; do
    # pass 1: the references' operating point at this vref code, printed whole (no .save lines)
    {
        echo "dac: references' operating point, vref code $vr"
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        circuit $((10#$vr))
        echo ".control"
        echo "op"
        echo "print all > op_vr$vr.txt"
        echo ".endc"
        echo ".end"
    } > "op_vr$vr.sp"
    spice "op_vr$vr" "op_vr$vr.txt"
    nodesets "op_vr$vr.txt" "$ns_pattern" > "nodeset_vr$vr.inc"

    # pass 2: the same circuit from those node sets, the case's sweeps
    {
        echo "dac: threshold DAC, vref code $vr"
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        circuit $((10#$vr))
        echo ".include nodeset_vr$vr.inc"
        echo "$sweep_opts"
        echo ".control"
        if [ "$vr" = 34 ]; then sweep34; else sweep_ends "$vr"; fi
        echo ".endc"
        echo ".end"
    } > "dac_vr$vr.sp"
    spice "dac_vr$vr"
    grep -E '^[a-z0-9_]+_vr'"$vr"'_[a-z]+ = ' "dac_vr$vr.log" >> figures.txt
done

# The figures, each the worst over the cases; every per-case figure must be there and numeric.
awk '
    function need(n) { if (!(n in f)) { print "error: dac: no figure " n > "/dev/stderr"; bad = 1; return 0 } return f[n] + 0 }
    function abs(x) { return x < 0 ? -x : x }
    $2 == "=" && NF == 3 {
        if ($3 !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) { print "error: dac: " $0 " is not a number" > "/dev/stderr"; bad = 1 }
        f[$1] = $3; print
    }
    END {
        n = split("34 00 63", vr, " ")
        range = 1e9; fse = 0; fs = 0; cen = 0; idr = -1e9
        for (i = 1; i <= n; i++) {
            r = need("range_vr" vr[i] "_mv"); if (r < range) range = r
            e = need("fs_err_vr" vr[i] "_pct"); s = need("full_scale_vr" vr[i] "_mv")
            if (i == 1 || abs(e) > abs(fse)) { fse = e; fs = s }
            c = need("centring_vr" vr[i] "_mv"); if (i == 1 || abs(c) > abs(cen)) cen = c
            a = need("i_dacref_vr" vr[i] "_ua"); if (a > idr) idr = a
            need("vref_vr" vr[i] "_v")
        }
        printf "range_mv = %.10g\n", range
        printf "step_mv = %.10g\n", need("step_vr34_mv")
        printf "step_min_mv = %.10g\n", need("step_min_vr34_mv")
        printf "lsb_mv = %.10g\n", need("lsb_vr34_mv")
        printf "full_scale_mv = %.10g\n", fs
        printf "fs_err_pct = %.10g\n", fse
        printf "centring_mv = %.10g\n", cen
        printf "dnl_pct = %.10g\n", need("dnl_vr34_pct")
        printf "i_dacref_ua = %.10g\n", idr
        printf "vbg_v = %.10g\n", need("vbg_vr34_v")
        if (bad) exit 1
    }' figures.txt
cpu_min
