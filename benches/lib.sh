#!/usr/bin/env bash
# benches/lib.sh -- sourced by the command benches (benches/chars.sh for link and lane,
# benches/dac.sh, benches/offset.sh): what they share.
#   spice NAME [OUT...]     runs NAME.sp in ngspice (batch) in the current folder, its output into
#                           NAME.log and its notes into NAME.err; fails on ngspice's exit status,
#                           on an error line in either, or on an output file missing or empty
#   cpu_min                 prints `cpu_min = N`, the CPU minutes of the bench so far
#   refs_netlist VSS VDDR   prints the lane's references as cells/rx_lane.spice wires them: bgr,
#                           the diode that stands for the DQS receiver's bias input, vref and
#                           dacref (dacref's supply on net VDDR), on ground net VSS, with the lane's
#                           net names (vbg, ibias_dac, ibias_dqs, vref, vhi, vlo, vr5..vr0)
# benches/nodeset.sh holds nodesets, which turns a printed op into .nodeset or .ic lines.

# The lines that mean a failed or partly ignored simulation: ngspice's error and fatal lines, an
# aborted or interrupted run, a time step too small, a singular matrix, an unknown command, an
# ignored deck line, an undefined parameter, a missing include, subcircuit, model or vector, a
# wrong instance line, a value not read.
spice_bad='^\s*((error|fatal)\b|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|singular matrix|no such command|is not a valid .* line, ignored|^undefined parameter|unable to open input file|could not find|unknown subckt|^too (few|many) parameters for subcircuit|no such vector|is not available|: not read$'

# ngspice's own notes and warnings go to stderr unbuffered while the deck's echo lines are buffered,
# so the two go to their own files (NAME.log, NAME.err): in one file a note could land inside a
# figure's line (the offset bench met it: docs/notes/offset-bench-search.md). Both are checked.
spice() {
    local name=$1; shift
    if ! ngspice -b "$name.sp" > "$name.log" 2> "$name.err"; then
        echo "error: ngspice failed on $name (see $PWD/$name.log, $name.err)" >&2
        grep -Ehi '^\s*(error|fatal)\b|error:' "$name.log" "$name.err" | head -5 >&2 || true
        exit 1
    fi
    if grep -Eiq "$spice_bad" "$name.log" "$name.err"; then
        echo "error: ngspice reported a failure in $name:" >&2
        grep -Ehi "$spice_bad" "$name.log" "$name.err" | head -5 >&2
        exit 1
    fi
    local out
    for out in "$@"; do
        [ -s "$out" ] || { echo "error: $name wrote no $out (see $PWD/$name.log)" >&2; exit 1; }
    done
}

# The bench's CPU minutes: its shell's and its children's user and system time, from bash's
# `times` (L8: the README's table of CPU time). `times` must run in the bench's own shell (a
# subshell or a pipe counts only itself), so its lines go to a file first.
cpu_min() {
    times > times.txt
    awk 'function s(x,  a) { split(x, a, /[ms]/); return a[1] * 60 + a[2] }
        { t += s($1) + s($2); n++ } END { if (n != 2) exit 1; printf "cpu_min = %.2f\n", t / 60 }' times.txt
}

refs_netlist() {
    local vss=$1 vddr=$2
    cat <<EOF
xbgr vdd $vss vbg ibias_dac ibias_dqs bgr
* ibias_dqs feeds the DQS receiver in the lane; here a diode-connected device sinks it
XMd ibias_dqs ibias_dqs $vss $vss sky130_fd_pr__nfet_01v8 w=2 l=1
xvref vddq vr5 vr4 vr3 vr2 vr1 vr0 $vss vref vref
xdacref vbg ibias_dac vref vhi vlo $vddr $vss dacref
EOF
}
