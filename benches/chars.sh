#!/usr/bin/env bash
# benches/chars.sh -- sourced by benches/link.sh and benches/lane.sh (`source benches/chars.sh`
# with the bench's RATE_GBPS as $1): the characterisation at the corner that both benches run,
# each in its own folder (benches share no results).
#
# Runs in $SIGNOFF_DIR at the corner that signoff sets, with the kit's models from
# $SIGNOFF_HEADER and the leaf cells from $SIGNOFF_NETLIST (the levels above, cells/slicer.spice
# and cells/rx_lane.spice, and the bench's channel are included from the project). Each is an
# ngspice run of the transistor blocks:
#   tables  -- vref over its 64 codes and one slicer's DAC over its 64 codes (op points):
#              vref.txt, dac.txt
#   delays  -- the DQS path (pads, ODT, receiver, delay line, clock generator): its coarse
#              and fine codes, composed into the table of all 128: delays.txt
#   pulse   -- the DQ front end with the slicers' comparators, one DQ bit, then one bit on
#              each aggressor: the pulse and crosstalk responses at din: pulse.txt
# It leaves the functions say, spice and at_bit, the files common.inc and drive.inc, and the
# variables vdd, ui_ps, t0_ps, tp_ps, ta_ps, tb_ps, trst_s, sim_opts, lane_opts, lane_retry_opts and
# lane_tmax_ps for the bench,
# and write_model, which writes the link model's model.txt at the corner (model/src/link).
# Any failed simulation, missing file or missing measure ends the bench non-zero.
set -euo pipefail
# shellcheck source=benches/nodeset.sh
source "$PWD/benches/nodeset.sh"
# spice, cpu_min and refs_netlist:
# shellcheck source=benches/lib.sh
source "$PWD/benches/lib.sh"

rate=${1:?usage: BENCH.sh RATE_GBPS}
root=$PWD
: "${SIGNOFF_DIR:?run through signoff}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
: "${SIGNOFF_VDD:?}" "${SIGNOFF_VDDQ:?}"
chosel=$root/build/bin/chosel
[ -x "$chosel" ] || { echo "error: $chosel is missing: run make first" >&2; exit 1; }
for f in cells/slicer.spice cells/rx_lane.spice benches/channel/channel.spice benches/channel/driver.spice; do
    [ -s "$root/$f" ] || { echo "error: $root/$f is missing" >&2; exit 1; }
done
cd "$SIGNOFF_DIR"
log=$SIGNOFF_DIR/bench.log
: > "$log"
say() { echo "$*" >> "$log"; }

vdd=$SIGNOFF_VDD
ui_ps=$(awk -v r="$rate" 'BEGIN { printf "%.6f", 1000 / r }')
t0_ps=$(awk -v u="$ui_ps" 'BEGIN { printf "%.3f", 24 * u }')   # first DQ bit; DQS runs 16 UI before
say "rate $rate Gb/s, UI $ui_ps ps, corner $SIGNOFF_CORNER, vdd $vdd, vddq $SIGNOFF_VDDQ"

# Transient options of the characterisation's runs: the KLU solver for their sparse matrices, and
# steps of at most 20 ps between the edges that set them (tran below; the delay table's deck 10 ps,
# at 1b). The delay table's run once
# stopped at a code step with KLU and with the default solver alike, each such step on a stimulus
# edge point; the steps have since moved off them (docs/notes/coincident-breakpoints.md), and with
# KLU the run at tt gave the same 48 edge times as the default solver within 0.01 ps, in
# 15% less CPU (docs/notes/lane-solver-options.md). Bypass, which skips devices whose terminals did not
# move, took more time points, and with KLU its operating point failed at ff
# (docs/notes/lane-run-time.md).
sim_opts=".option klu"
# The lane's windows (benches/lane.sh), chosen by runs that compare them with the three windows of
# Gear and 20 ps before on the same trained codes (docs/notes/lane-solver-options.md): the trapezoidal
# rule, which took a quarter fewer Newton iterations than Gear; a step limit of 50 ps, since the
# truncation error, not the limit, sets nearly every step; and up to 300 Newton iterations for the
# operating point before gmin stepping (at tt it converged in 113, where gmin stepping took about
# 5 CPU-minutes; at ff it still steps). A window that stops with "Timestep too small" runs once
# more with Gear (window a at ss once stopped so with the trapezoidal rule, and Gear ran it
# through: docs/notes/coincident-breakpoints.md).
lane_opts=".option klu method=trap itl1=300"
lane_retry_opts=".option klu method=gear itl1=300"
lane_tmax_ps=50

# The models, the corner, the leaf cells, the levels above and the bench's channel and driver.
cat > common.inc <<EOF
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$root/cells/slicer.spice"
.include "$root/cells/rx_lane.spice"
.include "$root/benches/channel/channel.spice"
.include "$root/benches/channel/driver.spice"
EOF

# ---------------------------------------------------------------------------------------------
# The bench around rx_lane: supplies (the ODTs on their own), the DRAM drivers and the channel,
# the control nets. Stimulus (stim.spice) and codes (codes.spice) are included by each deck.
cat > drive.inc <<'EOF'
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}
Vodt vddq_odt 0 {vddq}
* DRAM side: DQ and its two neighbours, DQS pair; each 34 ohm with 250 fF, through the board
xdrv_a u_aga dqa_pin dram_drv
xdrv_q u_dq dq_pin dram_drv
xdrv_b u_agb dqb_pin dram_drv
xdrv_t u_dqst dqst_pin dram_drv
xdrv_c u_dqsc dqsc_pin dram_drv
xch_dq dqa_pin dq_pin dqb_pin dqa_rx dq dqb_rx chan_dq
xch_dqs dqst_pin dqsc_pin dqs_t dqs_c chan_dqs
* the neighbours end in receivers of their own: 48 ohm to VDDQ and 250 fF
Rta dqa_rx vddq_odt 48
Cta dqa_rx 0 250f
Rtb dqb_rx vddq_odt 48
Ctb dqb_rx 0 250f
EOF


# ---------------------------------------------------------------------------------------------
# 1a. tables: vref's 64 levels, and one slicer's DAC over its 64 codes (vref at code 34), each an
# operating point. Each result starts as a sentinel, and a code left without a result fails, named
# (R12). ngspice solves every op from scratch here (signoff runs it in its HSPICE compatibility
# mode), and from a cold start dacref's amplifiers make Newton's method cycle, so each op fell back
# to gmin stepping, about 2 s a code (docs/notes/dacref-dc-sweep.md). So the two tables are two
# decks: vref's, which needs neither bgr nor dacref (vref hangs from VDDQ and only gates load it),
# and the DAC's, which starts from its own circuit's operating point: refs34 solves it once (code
# 0) and its node voltages become .nodeset lines for the DAC deck (benches/nodeset.sh); the
# ladder's code moves dacref's nodes by microvolts, and each op then converges directly.
bits6() {   # ngspice control lines that set six code sources, named $1 5..0, from the counter k
    echo "  let bits = k"
    local b w
    for b in 5 4 3 2 1; do
        w=$((1 << b))
        echo "  let b$b = floor(bits / $w)"
        echo "  let bits = bits - $w * b$b"
    done
    echo "  let b0 = bits"
    for b in 5 4 3 2 1 0; do
        echo "  let v$b = b$b * $vdd"
        echo "  alter $1$b dc = \$&v$b"
    done
}
codesrc() {   # six code sources V$1$b on nets $1 5..0, at code $2 (a 1 at vdd)
    local b
    for b in 5 4 3 2 1 0; do
        if (( ($2 >> b) & 1 )); then echo "V$1$b $1$b 0 {vdd}"; else echo "V$1$b $1$b 0 0"; fi
    done
}
cat > tables_vref.sp <<EOF
* lane: vref table at the corner
.include common.inc
Vvddq vddq 0 {vddq}
xvref vddq vr5 vr4 vr3 vr2 vr1 vr0 0 vref vref
$(codesrc vr 0)
.control
set noaskquit
let k = 0
while k < 64
$(bits6 vvr)
  let vr_k = -999
  op
  let vr_k = v(vref)
  echo VREFTAB \$&k \$&vr_k >> tables_vref.res
  let k = k + 1
end
.endc
.end
EOF
cat > tables_dac.inc <<EOF
* the DAC table's circuit: the references as in rx_lane, vref at code 34, one ladder
.include common.inc
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}
$(refs_netlist 0 vdd)
xdac c5 c4 c3 c2 c1 c0 vhi vlo th vdd 0 rdac6
$(codesrc vr 34)
$(codesrc c 0)
EOF
# refs34: no .save line, so that `print all` prints every node
cat > refs34.sp <<'EOF'
* lane: the DAC table's operating point at code 0, printed whole for the DAC deck's node sets
.include tables_dac.inc
.control
set noaskquit
op
print all > refs34.txt
.endc
.end
EOF
cat > tables_dac.sp <<EOF
* lane: one slicer's DAC table at the corner, vref at code 34, from refs34's node sets
.include tables_dac.inc
.include refs34.inc
.control
set noaskquit
let k = 0
while k < 64
$(bits6 vc)
  let dac_k = -999
  op
  let dac_k = 1000 * (v(th) - v(vref))
  echo DACTAB \$&k \$&dac_k >> tables_dac.res
  let k = k + 1
end
.endc
.end
EOF
# the DAC table's chain: the first op, its node sets, the 64 codes
dac_table() {
    spice refs34 refs34.txt
    nodesets refs34.txt '^(xbgr|xdacref)[.]|^(vbg|ibias_dac|vref|vhi|vlo)$' > refs34.inc
    spice tables_dac tables_dac.res
}

# ---------------------------------------------------------------------------------------------
# 1b. delays: the DQS path, a window of 6 UI a measured code. The code changes half a UI after the
# window's start; the first clk0 and clk1 rising edges after 4 UI are measured, looked for until
# 6.3 UI (a clock of 2 UI has one there even when an edge falls on 4 UI: with a search ending at
# 6 UI, code 112's clk1 edges at tt fell on the search's two ends, 0.83 UI either side of clk0's,
# once the stimulus's edges became straight ramps, and the run failed), before the next code's
# step at 6.5 UI (DQS edges leave the
# driver at td + m UI, rising for even m; td below). Each edge starts as a sentinel (R12). Every step of a
# control source (code, reset) lies half a UI from the stimulus's edge points: a step that met an
# edge point within rounding stopped the run, "Timestep too small"; so does every run's end time
# (docs/notes/coincident-breakpoints.md). The line is a coarse chain
# and mux followed by a separate fine stage, so its delay is the sum of a coarse part and a fine
# part: the 16 coarse codes (fine 0) and the 7 fine codes (coarse 0) are measured, and code 127
# (coarse 15, fine 7) checks the sum; the table of all 128 codes is composed from them below.
# Settling: the strobe runs from 2 UI, and the first window (code 0) starts at the deck's own T0,
# td, 28 UI after the lane's T0, so the strobe path has run 50 UI (42 ns) when code 0's edges are
# read. From the operating point, with DQS parked low, the first edges come off: the channel's
# crossings drift as the strobe's mean leaves the parked level, and dqs_rx's delays drift for tens
# of ns. Read at 17 ns of strobe, as before, code 0's clk1 edge came 16 ps early and its clk0 edge
# 2 ps late at ss_hot_vqhi (a run of this deck with code 0 held), and code 0 enters every code of
# the table: code 127 missed its sum by up to 20 ps. At 45 ns each is within 2 ps of its value at
# 70 ns (docs/notes/delay-table-settling.md). td is T0 plus an even number of UI, so the phases
# against the launches are the lane's.
# Time step: at most 10 ps. At ff, against 5 ps, 20 ps read the codes 10 to 28 ps late, up to
# 6 ps apart from code to code, and code 127 missed its sum by 8.8 ps; 10 ps read them 2 to 6 ps
# late, in a smooth run (-0.8 ps at code 127); a tighter truncation error (trtol 1) with 20 ps did
# as well as 10 ps for more CPU (docs/notes/delay-table-settling.md).
win_ui=6
del_settle_ui=28
del_tmax_ps=10
td_ps=$(awk -v t="$t0_ps" -v u="$ui_ps" -v s="$del_settle_ui" 'BEGIN { printf "%.3f", t + s * u }')
del_lead=$((24 + del_settle_ui - 2))
mcodes="0 8 16 24 32 40 48 56 64 72 80 88 96 104 112 120 1 2 3 4 5 6 7 127"
nwin=$(echo $mcodes | wc -w)
half=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')
tdel_end_ps=$(awk -v u="$ui_ps" -v t="$td_ps" -v w="$win_ui" -v n="$nwin" 'BEGIN { printf "%.3f", t + (n * w + 2.5) * u }')
nbits_del=$((nwin * win_ui + 4))
"$chosel" stim --ui-ps "$ui_ps" --t0-ps "$td_ps" --bits "$nbits_del" --edge-ps 100 \
    --dq zero --aga zero --agb zero --dqs clock --dqs-lead-bits "$del_lead" --out stim_delays.spice --sent sent_delays.txt
awk -v u="$ui_ps" -v t="$td_ps" -v w="$win_ui" -v vdd="$vdd" -v list="$mcodes" 'BEGIN {
    n = split(list, code, " ")
    for (b = 6; b >= 0; b--) {
        printf "Vdl%d dl%d 0 PWL(0 %g", b, b, (int(code[1] / 2^b) % 2) * vdd
        for (i = 2; i <= n; i++) {
            old = int(code[i - 1] / 2^b) % 2; new = int(code[i] / 2^b) % 2
            if (old == new) continue
            ts = (t + ((i - 1) * w + 0.5) * u) * 1e-12
            printf "\n+ %.6e %g %.6e %g", ts, old * vdd, ts + 100e-12, new * vdd
        }
        printf ")\n"
    } }' > dl_steps.spice
meas_lines=$(i=0; for c in $mcodes; do
    ts=$(awk -v t="$td_ps" -v u="$ui_ps" -v i="$i" -v w="$win_ui" 'BEGIN { printf "%.6e", (t + (i * w + 4) * u) * 1e-12 }')
    te=$(awk -v t="$td_ps" -v u="$ui_ps" -v i="$i" -v w="$win_ui" 'BEGIN { printf "%.6e", (t + (i * w + 6.3) * u) * 1e-12 }')
    echo "let t_c0 = -1"
    echo "let t_c1 = -1"
    echo "meas tran t_c0 when v(clk0)=$half rise=1 from=$ts to=$te"
    echo "meas tran t_c1 when v(clk1)=$half rise=1 from=$ts to=$te"
    echo "echo DELTAB $c \$&t_c0 \$&t_c1 >> delays.res"
    i=$((i + 1))
done)
trst_s=$(awk -v t="$t0_ps" -v u="$ui_ps" 'BEGIN { printf "%.6e", (t - 7.5 * u) * 1e-12 }')
# clkgen's reset (its divider only) ends 7.5 UI before the deck's T0, as the lane's before its T0
trst_del_s=$(awk -v t="$td_ps" -v u="$ui_ps" 'BEGIN { printf "%.6e", (t - 7.5 * u) * 1e-12 }')
# The DQS path's circuit, shared by the delay table's two decks below.
cat > delays_ckt.spice <<EOF
.param trst = $trst_del_s
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}
Vodt vddq_odt 0 {vddq}
xdrv_t u_dqst dqst_pin dram_drv
xdrv_c u_dqsc dqsc_pin dram_drv
xch_dqs dqst_pin dqsc_pin dqs_t dqs_c chan_dqs
xpad_t dqs_t dqst_c vddq 0 pad_esd
xodt_t dqst_c odt_en_b vddq_odt 0 odt
xpad_c dqs_c dqsc_c vddq 0 pad_esd
xodt_c dqsc_c odt_en_b vddq_odt 0 odt
xbgr vdd 0 vbg ibias_dac ibias_dqs bgr
XMd ibias_dac ibias_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xdqsrx dqst_c dqsc_c dqs_en dqs vdd 0 ibias_dqs dqs_rx
xdly dqs dly_en dqsd dl6 dl5 dl4 dl3 dl2 dl1 dl0 vdd 0 dly_line
xclk dqsd rst_b clk0 clk1 clk150 vdd 0 clkgen
* the lane's loads on the clocks (slicers, trees, demultiplexers, wire), lumped
Cw_dqs dqs 0 10f
Cw_dqsd dqsd 0 10f
Cl_clk0 clk0 0 120f
Cl_clk1 clk1 0 100f
Cl_clk150 clk150 0 40f
Vodten odt_en_b 0 0
Vdqsen dqs_en 0 {vdd}
Vdlyen dly_en 0 {vdd}
Vrst rst_b 0 PWL(0 0 {trst} 0 {trst+50p} {vdd})
.include stim_delays.spice
.include dl_steps.spice
EOF
# Its operating point first, in a deck of its own on the default sparse solver: with KLU, every
# fallback of ngspice failed on this circuit at ff once the ODT's switch became two PMOS in
# parallel (the CI run of commit 72d9dd5: gmin, source stepping and the transient operating point
# all failed), where the default solver converges by source stepping. The transient then starts
# from that solution as node sets (benches/nodeset.sh), on KLU, and converges in a few iterations
# (docs/notes/delays-op-klu.md). No .save line, so that `print all` prints every node.
cat > delays_op.sp <<EOF
* lane: DQS delay table at the corner, the operating point
.include common.inc
.include delays_ckt.spice
.control
op
print all > delays_op.txt
.endc
.end
EOF
{
cat <<EOF
* lane: DQS delay table at the corner
.include common.inc
.include delays_ckt.spice
.include delays_op.inc
* only the clocks are read (L7)
.save v(clk0) v(clk1)
$sim_opts
.tran 5p ${tdel_end_ps}p 0 ${del_tmax_ps}p
.control
set noaskquit
run
$meas_lines
.endc
.end
EOF
} > delays.sp
# the delay table's chain: its operating point, its node sets, the transient. A node that an ideal
# voltage source drives gets no node set: under KLU such a .nodeset has no element of the matrix to
# sit on ("KLU mode cannot create a new element"), and the run then ends out of memory.
delay_table() {
    spice delays_op delays_op.txt
    local driven
    driven=$(awk 'toupper(substr($1, 1, 1)) == "V" { print $2 }' delays_ckt.spice stim_delays.spice dl_steps.spice \
        | sort -u | paste -sd '|')
    [ -n "$driven" ] || { echo "error: no source nodes read from the delay table's decks" >&2; return 1; }
    nodesets delays_op.txt '.' | grep -Ev "^\.nodeset v\(($driven)\)=" > delays_op.inc
    spice delays delays.res
}

# ---------------------------------------------------------------------------------------------
# 1c. pulse: DQ sends one 1 bit at bit 8, aggressor A one 24 ns later, B one 48 ns later (each
# response has died out by the next). din carries what loads it in the lane: the DQ pad, its ODT
# and series gate, and the eight slicers' comparators and latches, clocked by ideal complementary
# 600 MHz clocks with their thresholds at vref's reset level. The rest of the lane does not load
# din, and leaving it out keeps this run short. The comparators kick din back at every clock
# edge, in time with the clock and not with the bits; so the same deck runs a second time with
# every line at 0, and the responses are the difference of the two, both on one 5 ps grid, on the
# mean all-0 level (docs/notes/pulse-kickback.md).
kp=8
gap=$(awk -v u="$ui_ps" 'BEGIN { printf "%d", 24000 / u + 0.5 }')
ka=$((kp + gap)); kb=$((kp + 2 * gap)); nbits_p=$((kb + gap))
at_bit() { awk -v t="$t0_ps" -v u="$ui_ps" -v k="$1" 'BEGIN { printf "%.3f", t + k * u }'; }
tp_ps=$(at_bit $kp); ta_ps=$(at_bit $ka); tb_ps=$(at_bit $kb); tpend_ps=$(at_bit ${nbits_p}.5)
"$chosel" stim --ui-ps "$ui_ps" --t0-ps "$t0_ps" --bits "$nbits_p" --edge-ps 100 \
    --dq "pulse:$kp" --aga "pulse:$ka" --agb "pulse:$kb" --dqs low --out stim_pulse.spice --sent sent_pulse.txt
"$chosel" stim --ui-ps "$ui_ps" --t0-ps "$t0_ps" --bits "$nbits_p" --edge-ps 100 \
    --dq zero --aga zero --agb zero --dqs low --out stim_pulse0.spice --sent sent_pulse0.txt
per_s=$(awk -v u="$ui_ps" 'BEGIN { printf "%.6e", 2 * u * 1e-12 }')
hi_s=$(awk -v u="$ui_ps" 'BEGIN { printf "%.6e", (u - 40) * 1e-12 }')
half_ui_s=$(awk -v u="$ui_ps" 'BEGIN { printf "%.6e", u / 2 * 1e-12 }')   # clock edges between the stimulus's
pulse_deck() {   # deck stimulus
    cat > $1.sp <<EOF
* lane: $1, din of the DQ front end and the slicers' comparators
.include common.inc
.include drive.inc
.subckt dq_front dq clk0 clk1 thr vdd vddq vddq_odt vss
xpad dq dq_c vddq vss pad_esd
xodt dq_c vss vddq_odt vss odt
xcal dq_c thr vss vdd din vdd vss calsw
Cw_dqc dq_c vss 20f
Cw_din din vss 30f
xa0 clk0 din thr a0p a0n vdd vss strongarm
xa1 clk0 din thr a1p a1n vdd vss strongarm
xa2 clk0 din thr a2p a2n vdd vss strongarm
xa3 clk0 din thr a3p a3n vdd vss strongarm
xa4 clk1 din thr a4p a4n vdd vss strongarm
xa5 clk1 din thr a5p a5n vdd vss strongarm
xa6 clk1 din thr a6p a6n vdd vss strongarm
xa7 clk1 din thr a7p a7n vdd vss strongarm
xl0 a0n a0p q0 q0b vdd vss srlatch
xl1 a1n a1p q1 q1b vdd vss srlatch
xl2 a2n a2p q2 q2b vdd vss srlatch
xl3 a3n a3p q3 q3b vdd vss srlatch
xl4 a4n a4p q4 q4b vdd vss srlatch
xl5 a5n a5p q5 q5b vdd vss srlatch
xl6 a6n a6p q6 q6b vdd vss srlatch
xl7 a7n a7p q7 q7b vdd vss srlatch
.ends dq_front
Vthr thr 0 {0.7075 * vddq}
Vck0 clk0 0 PULSE(0 {vdd} $half_ui_s 40p 40p $hi_s $per_s)
Vck1 clk1 0 PULSE({vdd} 0 $half_ui_s 40p 40p $hi_s $per_s)
xlane dq clk0 clk1 thr vdd vddq vddq_odt 0 dq_front
.include $2
$sim_opts
* only din is read (L7)
.save v(xlane.din)
.tran 5p ${tpend_ps}p 0 20p
.control
set noaskquit
run
linearize v(xlane.din)
set wr_singlescale
set wr_vecnames
wrdata $1.txt v(xlane.din)
.endc
.end
EOF
}
pulse_deck pulse1 stim_pulse.spice
pulse_deck pulse0 stim_pulse0.spice
# The three characterisation runs are independent: each is one ngspice of one thread, run side
# by side; any that fails ends the bench.
# results go to .res files by ngspice's echo redirection, apart from its notes in the .log
# (a gmin-stepping note once split a DACTAB line at ss)
rm -f tables_vref.res tables_dac.res delays.res
spice tables_vref tables_vref.res & pid_v=$!
dac_table & pid_t=$!
delay_table & pid_d=$!
spice pulse1 pulse1.txt & pid_p=$!
spice pulse0 pulse0.txt & pid_z=$!
wait $pid_v
wait $pid_t
wait $pid_d
wait $pid_p
wait $pid_z
# the responses: the pulse run less the all-0 run, point by point on their common grid, on the
# all-0 run's mean level; grids or lengths that differ fail (chosel pulsediff)
"$chosel" pulsediff --pulse pulse1.txt --zero pulse0.txt --out pulse.txt
# the vref and DAC tables: a code missing, repeated, out of range, left at its sentinel or not a
# number fails, named (chosel tables, R12)
cat tables_vref.res tables_dac.res > tables.res
"$chosel" tables --log tables.res --vref vref.txt --dac dac.txt
# d0: clk0's edge against the rising DQS launches (even m); d1: clk1's against the falling ones
# (odd m); both reduced into [0, 2 UI), since only the phase matters. A measured code missing,
# repeated or whose edge was not found (left at the sentinel -1) fails, named (R12). Then the table
# of all 128 codes: d(8k + f) = d(8k) + d(f) - d(0), wrapped; the measured code 127 must agree with
# its sum within 20 ps (less than a step at ss), or the table is not made; bench.log gets the two
# differences (chosel deltab). The sum only chooses the code: the lane run then samples on its own
# clock edges, which the eye measures. (At tt the sum lay within 8.5 ps of all 128 codes measured
# one by one.) Since the settling and the 10 ps step, code 127 lies within 2.5 ps of its sum at
# tt, ss, ff and ss_hot_vqhi, and the table's mean phase error within 0.5 ps of the delay
# bench's (runs of commit 4d8bfa9, docs/notes/delay-table-settling.md).
"$chosel" deltab --log delays.res --ui-ps "$ui_ps" --t0-ps "$td_ps" --codes "$mcodes" --out delays.txt \
    --report-log "$log"

# ---------------------------------------------------------------------------------------------
# The link model's parameters at the corner (model/src/link/params.h): the launches of the pulse
# run above, the specification's jitter, and
#   offset_sigma_mv  the slicer's offset budget, 8 mV (architecture, "Blocks": strongarm); the
#                    strongarm bench's 20 fixed-seed samples are in docs/blocks.md (at ff, 8.04 mV
#                    at 1.10 V: signoff/pending, link-slicer-params); not simulated in this bench
#   noise_mv         1 mV rms, assumed: no bench measures the comparator's input noise yet
#   tau_*_us         the references' settling, first order, at the longest that the settle rows
#                    allow at every corner: 1/4 LSB of a full-scale step in 16 us, 16 / ln(256)
# cpu_min (benches/lib.sh) prints the CPU minutes of the bench, its shell and every process it
# waited for (the ngspice runs, chosel, chosel_link; L8: the README's table of CPU time).

# write_model SKEW_PP_PS OFFSET_SIGMA_MV > model.txt
write_model() {
    local skew=$1 sigma=$2
    cat <<EOF
# The link model's parameters, written by benches/chars.sh (write_model) at corner $SIGNOFF_CORNER.
ui_ps = $ui_ps
t0_ps = $t0_ps
pulse_launch_ps = $tp_ps
aga_launch_ps = $ta_ps
agb_launch_ps = $tb_ps
offset_sigma_mv = $sigma
noise_mv = 1.0
seed = 1
rj_ps = 8
dj_pp_ps = 40
skew_pp_ps = $skew
dqs_arrival_ps = 0
phase_err_extra_ps = 0
tau_vref_us = 2.885
tau_dac_us = 2.885
tau_cal_us = 2.885
EOF
}
