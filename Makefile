# Chosel read receiver: build, tests, benches and sign-off.
#
#   make            build the C++ model and tools (build/bin/chosel), and the logic closed around
#                   the model (build/bin/logic_bench: the Verilated rx_byte, the link model, the host)
#   make test       unit tests: the program, the host and the link model (C++), the channel against
#                   its S21, the RTL's lint (Verilator -Wall), synthesis (Yosys) and unit benches
#   make logic      the logic bench (benches/logic.sh): training cases around the model, reset test
#   make lane       the whole transistor lane at the typical corner, then its figures as a table
#   make signoff    signoff run, whole, on each configuration in signoff/; then the pending list
#   make ci         what CI runs: build, test, signoff
#   make plots      the committed PNGs: channel, eye, training trace (needs matplotlib; not CI)
#   make block B=strongarm CORNER=ss    one design bench at one corner
#   make sweep-pvt  the link bench and every leaf block's bench at the twelve crossed PVT points
#                   (sweep/run.sh, 3 runs at once, about 7 CPU-hours; not CI): a record of each
#                   run in sweep/runs/, and sweep/results.md written from the records
#
# signoff is the project's sign-off command (see its `signoff help`); only SIGNOFF PASS is
# signed off, and SIGNOFF OPEN means that all that failed stands on signoff/pending.

SHELL   := /bin/bash
PYTHON  ?= python3
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all model test test-model test-channel test-rtl test-rtl-lint test-rtl-synth test-unit-data \
        test-unit-train lane logic signoff ci plots block sweep-pvt clean

all: model

model:
	$(MAKE) -C model
	$(MAKE) -C model link

# The tests are independent of each other: they run side by side (their logs interleave; each
# ends in its own PASS or FAIL line, and any failure fails the target).
test:
	$(MAKE) -j4 test-model test-channel test-rtl-lint test-rtl-synth test-unit-data test-unit-train

test-model:
	$(MAKE) -C model test

test-channel:
	$(PYTHON) tests/channel/test_pulse_fft.py

# The RTL: lint and synthesis of rx_byte, the unit benches of its modules (tb/unit).
test-rtl: test-rtl-lint test-rtl-synth test-unit-data test-unit-train
test-rtl-lint:
	$(MAKE) -f rtl/Makefile lint
test-rtl-synth:
	$(MAKE) -f rtl/Makefile synth
test-unit-data:
	$(MAKE) -f tb/unit/data.mk
test-unit-train:
	$(MAKE) -f tb/unit/train.mk

logic: model
	bash benches/logic.sh

lane: model
	signoff sim signoff/lane.toml lane --corner $(CORNER)
	@cat build/signoff/lane.sim.lane/spec/table.md

# Each configuration is run whole; a SIGNOFF FAIL or ERROR (exit 1 or 2) fails the target, after
# the pending list is printed. The runs' reports stay in build/signoff/NAME/.
signoff: model
	@status=0; \
	for c in $(CONFIGS); do \
	    echo "== signoff run $$c"; \
	    signoff run $$c || status=1; \
	done; \
	echo "== signoff/pending: what is not met or not built yet"; \
	grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

ci: model test signoff

plots: model
	$(PYTHON) benches/channel/plot_channel.py
	$(PYTHON) benches/plot_eye.py
	@mkdir -p build/logic
	build/bin/logic_bench --trace build/logic/trace_clean.csv tests/cases/logic/tt model/host/preset.txt clean \
	    > build/logic/plot_run.log
	$(PYTHON) benches/plot_training.py

block:
	@test -n "$(B)" || { echo "usage: make block B=BENCH [CORNER=tt]"; exit 2; }
	signoff sim signoff/lane.toml $(B) --corner $(CORNER)

# The PVT sweep (design review R8): its results, failures too, are committed in sweep/results.md.
sweep-pvt: model
	bash sweep/run.sh

clean:
	rm -rf build
