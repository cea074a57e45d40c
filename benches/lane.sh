#!/usr/bin/env bash
# benches/lane.sh RATE_GBPS -- the command benches `lane` (1.2) and `lane133` (1.333).
#
# Runs in $SIGNOFF_DIR at the corner that signoff sets (benches/chars.sh says how):
#   1. characterise at the corner (benches/chars.sh): vref and DAC tables, the delay table, the
#      pulse and crosstalk responses, each an ngspice run of the transistor blocks
#   2. codes   -- the same training as the link bench's, on the link model of this corner's
#                 characterisation with the lane's own conditions (no skew, no mismatch): the
#                 Verilated rx_byte and the host (chosel_link codes, L1); DQ bit 0's trained
#                 codes become the lane's code sources, and bench.log names them
#   3. lane    -- the whole transistor lane with those codes, a PRBS7 through pads and channel,
#                 aggressors with their own PRBS15 on the same clock, DQS edge-aligned; the
#                 stream is simulated as two windows side by side
#   4. figures -- eye (C++), bits (C++), energy (ngspice measures, per bit in C++)
# Prints only figures: eye_height_mv, eye_width_ui, bit_errors, bits_compared, energy_pj,
# height_error_pct, width_error_pct (and the model's eye), and cpu_min (the bench's CPU minutes:
# its shell and every process it waited for). Any failed simulation, missing file
# or missing measure ends the script non-zero; a figure is never made up.
set -euo pipefail
root=$PWD
link_bin=$root/build/bin/chosel_link
[ -x "$link_bin" ] || { echo "error: $link_bin is missing: run make first" >&2; exit 1; }
[ -s "$root/model/host/preset.txt" ] || { echo "error: $root/model/host/preset.txt is missing" >&2; exit 1; }
# shellcheck source=benches/chars.sh
source "$root/benches/chars.sh"

# ---------------------------------------------------------------------------------------------
# The bench around rx_lane: supplies (the ODTs on their own), the DRAM drivers and the channel,
# the control nets. Stimulus (stim.spice) and codes (codes.spice) are included by each deck.
cat > bench.inc <<'EOF'
.include drive.inc
* control: no calibration, ODT on, receiver and delay line on, clock generator reset at first
Vcal cal 0 0
Vcalb cal_b 0 {vdd}
Vodten odt_en_b 0 0
Vdqsen dqs_en 0 {vdd}
Vdlyen dly_en 0 {vdd}
Vrst rst_b 0 PWL(0 0 {trst} 0 {trst+50p} {vdd})
xlane vdd vddq vddq_odt 0 dq dqs_t dqs_c
+ vr5 vr4 vr3 vr2 vr1 vr0 dl6 dl5 dl4 dl3 dl2 dl1 dl0
+ p0s0_c5 p0s0_c4 p0s0_c3 p0s0_c2 p0s0_c1 p0s0_c0 p0s1_c5 p0s1_c4 p0s1_c3 p0s1_c2 p0s1_c1 p0s1_c0
+ p0s2_c5 p0s2_c4 p0s2_c3 p0s2_c2 p0s2_c1 p0s2_c0 p0s3_c5 p0s3_c4 p0s3_c3 p0s3_c2 p0s3_c1 p0s3_c0
+ p1s0_c5 p1s0_c4 p1s0_c3 p1s0_c2 p1s0_c1 p1s0_c0 p1s1_c5 p1s1_c4 p1s1_c3 p1s1_c2 p1s1_c1 p1s1_c0
+ p1s2_c5 p1s2_c4 p1s2_c3 p1s2_c2 p1s2_c1 p1s2_c0 p1s3_c5 p1s3_c4 p1s3_c3 p1s3_c2 p1s3_c1 p1s3_c0
+ p0a15 p0a14 p0a13 p0a12 p0a11 p0a10 p0a9 p0a8 p0a7 p0a6 p0a5 p0a4 p0a3 p0a2 p0a1 p0a0
+ p1a15 p1a14 p1a13 p1a12 p1a11 p1a10 p1a9 p1a8 p1a7 p1a6 p1a5 p1a4 p1a3 p1a2 p1a1 p1a0
+ cal cal_b odt_en_b dqs_en dly_en rst_b
+ q0_3 q0_2 q0_1 q0_0 q1_3 q1_2 q1_1 q1_0 clk150 rx_lane
* the logic's inputs on the words (about 10 fF each)
Cl03 q0_3 0 10f
Cl02 q0_2 0 10f
Cl01 q0_1 0 10f
Cl00 q0_0 0 10f
Cl13 q1_3 0 10f
Cl12 q1_2 0 10f
Cl11 q1_1 0 10f
Cl10 q1_0 0 10f
Cl150 clk150 0 10f
EOF

# ---------------------------------------------------------------------------------------------
# 2. codes: trained on the model of this corner by the logic and the host (L1). The lane has no
# DQ-DQS skew and its slicers no mismatch, so the model is given none; the jitter is the
# specification's. chosel_link writes codes.spice (the lane's code sources) and codes.txt (what
# `chosel eye` reads), and the training's outcome and the codes into bench.log.
write_model 0 0 > model.txt
"$link_bin" codes . "$root/model/host/preset.txt" --spice codes.spice --report codes.txt --bit 0 --log "$log"
say "lane codes: trained on the model (chosel_link codes, model.txt of this run): $(grep -E '^(vref_code|delay_code|p[01].dac_codes|p[01].asgn) =' codes.txt | tr '\n' ';')"
# The delay code starts at 0 and steps to the trained code 2.5 UI into the run, before the strobe
# starts (8 UI) and half a UI from the stimulus's edge points, as the logic changes the code while
# no strobe edge goes through the line: at ff the lane's operating point with delay code 62 did
# not converge; the delays run, too, starts at code 0 and steps its codes in the transient
# (docs/notes/lane-op-delay-code.md).
tsw_s=$(awk -v u="$ui_ps" 'BEGIN { printf "%.6e", 2.5 * u * 1e-12 }')
tsw2_s=$(awk -v u="$ui_ps" 'BEGIN { printf "%.6e", (2.5 * u + 100) * 1e-12 }')
sed -i -E "s/^(Vdl[0-6] dl[0-6] 0) \{vdd\}$/\1 PWL(0 0 $tsw_s 0 $tsw2_s {vdd})/" codes.spice
grep -q '^Vdl6 dl6 0 ' codes.spice || { echo "error: codes.spice has no delay code source" >&2; exit 1; }

# The lane's operating point starts from the references' own: a small deck of bgr, vref, dacref
# and the eight ladders at the trained codes (as in rx_lane, under an instance named xlane, so
# that its node names are the lane's) solves it, and its node voltages become .ic lines in the
# windows (benches/nodeset.sh): ngspice holds those nodes at their values through each window's
# operating point and releases them at time 0. From a cold start dacref's amplifiers make
# Newton's method cycle, and at ff every fallback of ngspice failed on the whole lane (the CI run
# of commit d8b51ca). With the references held, the rest of the lane converges by dynamic gmin
# stepping, as it did with behavioural references: window a's deck of that run, 3 ns, by hand, at
# tt, ss and ff (85 to 95 s of operating point); the thresholds of slicers 0 and 7 and vref then
# stayed within 0.04 uV over the 3 ns at ff, so the held values are the references' solution in
# the lane. As .nodeset lines (a guess that Newton leaves before the end) the operating point
# went on to ngspice's transient op, which took over 12 CPU-minutes in a window's deck
# (docs/notes/dacref-dc-sweep.md).
code_ports=$(for p in 0 1; do for s in 0 1 2 3; do for b in 5 4 3 2 1 0; do echo -n "p${p}s${s}_c$b "; done; done; done)
{
    echo "* lane: the references' operating point at the trained codes, printed whole for the windows' initial conditions"
    echo ".include common.inc"
    echo "Vvdd vdd 0 {vdd}"
    echo "Vvddq vddq 0 {vddq}"
    echo ".subckt lane_refs vdd vddq vss vr5 vr4 vr3 vr2 vr1 vr0 $code_ports"
    refs_netlist vss vdd
    k=0
    for p in 0 1; do for s in 0 1 2 3; do
        echo "xdac$k p${p}s${s}_c5 p${p}s${s}_c4 p${p}s${s}_c3 p${p}s${s}_c2 p${p}s${s}_c1 p${p}s${s}_c0 vhi vlo th$k vdd vss rdac6"
        k=$((k + 1))
    done; done
    echo ".ends lane_refs"
    echo "xlane vdd vddq 0 vr5 vr4 vr3 vr2 vr1 vr0 $code_ports lane_refs"
    echo "* the trained codes (the lane's code sources; those of nets not here drive nothing)"
    echo ".include codes.spice"
    echo "* no .save line, so that print all prints every node"
    echo ".control"
    echo "set noaskquit"
    echo "op"
    echo "print all > lane_refs.txt"
    echo ".endc"
    echo ".end"
} > lane_refs.sp
spice lane_refs lane_refs.txt
nodesets lane_refs.txt '^xlane[.](xbgr|xdacref)[.]|^xlane[.](vbg|ibias_dac|vref|vhi|vlo)$' ic > lane_refs.inc

# ---------------------------------------------------------------------------------------------
# 3. the lane. The stream: two PRBS7 periods after the 16 bits that the words' alignment skips,
# 10 bits more, and last 32 alternating bits (the decision latch's case, R5): 312 bits. It is
# simulated as two windows of that stream side by side, each from its own operating point with
# the DQS preamble: window a carries bits 0 to 163 and compares 16 to 163, window b bits 140 to
# 311 and compares 164 to 311; b's first 24 bits (three words) only warm the channel and the DFE
# history up. Each record runs 24 UI past its last bit, so that the words holding the last bits
# are read. Together the windows compare bits 16 to 311 without a gap or an overlap: two whole
# PRBS7 periods and the alternating bits. Two windows in place of one transient: each is about
# 60% as long, for CI's wall time, at the cost of one more subcircuit expansion, parse and
# operating point and 72 UI more (docs/notes/lane-solver-options.md).
nbits=$((127 * 2 + 16 + 32 + 10))
warm=24
wins=(a b)
bounds=(16 164 "$nbits")   # window i compares bits bounds[i] to bounds[i+1] - 1
win_skip() { local i=$1; if [ "$i" = 0 ]; then echo 0; else echo $((bounds[i] - warm)); fi; }
win_bits() { local i=$1; echo $((bounds[i + 1] - $(win_skip "$i"))); }
win_e0() { local i=$1; if [ "$i" = 0 ]; then echo "${bounds[0]}"; else echo "$warm"; fi; }
lane_deck() {   # window bits first-energy-bit
    local w=$1 n=$2 e0=$3
    local tend_ps te0_ps te1_ps
    tend_ps=$(at_bit $((n + 24)).5); te0_ps=$(at_bit "$e0"); te1_ps=$(at_bit "$n")
    cat > lane_$w.sp <<EOF
* lane: window $w of the PRBS7 stream through pads and channel into the whole transistor lane
.include common.inc
.param trst = $trst_s
.include bench.inc
.include stim_$w.spice
.include codes.spice
.include lane_refs.inc
$lane_opts
* only the vectors that are read (L7): the words, din, the clocks, the thresholds, vref, supplies
.save v(xlane.din) v(xlane.clk0) v(xlane.clk1) v(xlane.vref) v(clk150)
.save v(xlane.xs0.th) v(xlane.xs1.th) v(xlane.xs2.th) v(xlane.xs3.th)
.save v(xlane.xs4.th) v(xlane.xs5.th) v(xlane.xs6.th) v(xlane.xs7.th)
.save v(q0_3) v(q0_2) v(q0_1) v(q0_0) v(q1_3) v(q1_2) v(q1_1) v(q1_0) i(vvdd) i(vvddq)
.tran 5p ${tend_ps}p 0 ${lane_tmax_ps}p
.control
set noaskquit
run
rusage all
let e_vdd = 1
let e_vddq = 1
meas tran e_vdd integ i(vvdd) from=${te0_ps}p to=${te1_ps}p
meas tran e_vddq integ i(vvddq) from=${te0_ps}p to=${te1_ps}p
echo ENERGY \$&e_vdd \$&e_vddq $((n - e0)) >> lane_$w.res
set wr_singlescale
set wr_vecnames
wrdata lane_$w.txt v(xlane.din) v(xlane.clk0) v(xlane.clk1) v(xlane.xs0.th) v(xlane.xs1.th) v(xlane.xs2.th) v(xlane.xs3.th) v(xlane.xs4.th) v(xlane.xs5.th) v(xlane.xs6.th) v(xlane.xs7.th) v(xlane.vref)
wrdata words_$w.txt v(clk150) v(q0_3) v(q0_2) v(q0_1) v(q0_0) v(q1_3) v(q1_2) v(q1_1) v(q1_0)
.endc
.end
EOF
}
for i in "${!wins[@]}"; do
    w=${wins[$i]}; skip=$(win_skip "$i"); n=$(win_bits "$i"); e0=$(win_e0 "$i")
    "$chosel" stim --ui-ps "$ui_ps" --t0-ps "$t0_ps" --bits "$n" --skip-bits "$skip" --stream-bits "$nbits" \
        --edge-ps 100 --dq prbs7:0x7F+alt:32 --aga prbs15:0x1234 --agb prbs15:0x4321 --dqs clock \
        --out stim_$w.spice --sent sent_$w.txt --sent-aga sent_aga_$w.txt --sent-agb sent_agb_$w.txt
    lane_deck "$w" "$n" "$e0"
done
# A window that stops with "Timestep too small" runs once more with the other integration method
# ($lane_retry_opts), and bench.log says so; any other failure, or a second one, ends the bench.
# (Window a at ss once stopped so with the trapezoidal rule, at a breakpoint where all five sources
# start an edge: docs/notes/coincident-breakpoints.md.)
lane_window() {   # window
    local w=$1
    rm -f lane_$w.res
    # the bench's own messages about the run into lane_$w.why; ngspice's into lane_$w.log and .err
    if ( spice lane_$w lane_$w.txt words_$w.txt lane_$w.res ) 2> lane_$w.why; then return 0; fi
    if ! grep -qi 'timestep too small' lane_$w.log lane_$w.err; then cat lane_$w.why >&2; return 1; fi
    say "window $w: $(grep -ahi -m1 'timestep too small' lane_$w.log lane_$w.err | head -1); run again with '$lane_retry_opts'"
    mv lane_$w.log lane_$w.first.log
    mv lane_$w.err lane_$w.first.err
    grep -qxF "$lane_opts" lane_$w.sp || { echo "error: lane_$w.sp has no solver line to change" >&2; return 1; }
    sed -i "s/^$lane_opts\$/$lane_retry_opts/" lane_$w.sp
    rm -f lane_$w.res
    spice lane_$w lane_$w.txt words_$w.txt lane_$w.res
}
pids=()
for w in "${wins[@]}"; do lane_window "$w" & pids+=($!); done
for pid in "${pids[@]}"; do wait "$pid"; done
# each window's peak memory, its simulation's time (wall time, ngspice's rusage), time points and
# iterations (L7)
for w in "${wins[@]}"; do
    say "window $w: $(grep -m1 'Maximum ngspice program size' lane_$w.log | sed 's/ *=  */ /'); $(grep -m1 'Total analysis time' lane_$w.log); $(grep -m1 'Transient timepoints' lane_$w.log); $(grep -m1 'Transient iterations =' lane_$w.log)"
done

# ---------------------------------------------------------------------------------------------
# 4. figures. Energy from vdd and vddq over whole bits of each window after its start (the ODTs'
# own source left out), per bit over all windows (chosel energy, its energy_pj line kept for the end).
# The supply currents flow out of the sources' + ends, so both integrals are negative; a positive
# one is the sentinel left by a measure that found nothing (R12), and fails.
list() { local pre=$1 post=$2 out="" w; for w in "${wins[@]}"; do out+="${out:+,}$pre$w$post"; done; echo "$out"; }
skipw=2; skipe=3
for w in "${wins[@]:1}"; do skipw+=",$((warm / 8))"; skipe+=",$warm"; done
energy=$("$chosel" energy --log "$(list lane_ .res)" --vdd "$vdd" --vddq "$SIGNOFF_VDDQ")
"$chosel" bits --wave "$(list words_ .txt)" --sent "$(list sent_ .txt)" --skip-words "$skipw" --vdd "$vdd" 2>> "$log"
"$chosel" eye --wave "$(list lane_ .txt)" --codes codes.txt --sent "$(list sent_ .txt)" --vdd "$vdd" \
    --skip-bits "$skipe" --sent-aga "$(list sent_aga_ .txt)" --sent-agb "$(list sent_agb_ .txt)" \
    --pulse pulse.txt --pulse-launch-ps "$tp_ps" --aga-launch-ps "$ta_ps" --agb-launch-ps "$tb_ps" \
    --dump eye.csv 2>> "$log"
echo "$energy"
cpu_min
