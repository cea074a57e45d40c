#!/usr/bin/env bash
# benches/link.sh -- the command bench `link`: the blocks at the corner, then training on the
# model, then the timing margin.
#
# Runs in $SIGNOFF_DIR at the corner that signoff sets (benches/chars.sh says how):
#   1. characterise at the corner (benches/chars.sh): vref and DAC tables, the delay table, the
#      pulse and crosstalk responses, each an ngspice run of the transistor blocks
#   2. the link model of 8 DQ bits on them (model.txt: the specification's jitter and DQ-DQS skew
#      of +-20 ps spread over the bits, the slicer offset budget, model/src/link/params.h)
#   3. training: the Verilated rx_byte and the host train the 8 bits on the model, then the
#      margin from the BER expression at 1e-12 and 1e-15 (chosel_link margin), at 3 DQ-DQS
#      arrival phases spread over one delay step (S3) and with phase 1's clock displaced by +-3
#      sigma of its mismatch spread (L5); the worst of these 6 trainings is the figure
# Prints margin_ui (twice the smaller side of the trained point, R4), margin_1e15_ui, window_ui,
# left_ui, right_ui, trainings_done and trainings, and cpu_min (the bench's CPU minutes); bench.log
# has each training's line.
set -euo pipefail
root=$PWD
link_bin=$root/build/bin/chosel_link
[ -x "$link_bin" ] || { echo "error: $link_bin is missing: run make first" >&2; exit 1; }
[ -s "$root/model/host/preset.txt" ] || { echo "error: $root/model/host/preset.txt is missing" >&2; exit 1; }
# shellcheck source=benches/chars.sh
source "$root/benches/chars.sh"

# The phase error's mismatch spread: the phase_mm bench (20 samples, the strobe path from the
# pins to clk0 and clk1) measured 32.6 ps sigma at tt and 45.9 ps at ss at code 127, where it is
# largest; the row phase_error_sigma holds it to 50 ps at every corner, so phase 1 is displaced by
# 3 sigma = 150 ps each way beyond the delay table's nominal phase error (L5). The architecture's
# budget counted 27 ps (signoff/pending, phase-error-mismatch).
perr_3sigma_ps=150
write_model 40 8 > model.txt
"$link_bin" margin . "$root/model/host/preset.txt" --arrivals 3 --phase-err-ps "$perr_3sigma_ps" --log "$log" > figures.txt
grep -q '^margin_ui = ' figures.txt || { echo "error: chosel_link printed no margin" >&2; exit 1; }
cat figures.txt
cpu_min
