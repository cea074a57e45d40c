# rtl/Makefile: lint, synthesis and reset test of rx_byte. Run from the project root:
#
#   make -f rtl/Makefile lint         Verilator --lint-only -Wall: the whole top, then each of
#                                     deser16, afifo, prbs_chk and regs alone; any warning fails
#   make -f rtl/Makefile synth        Yosys: read_slang, synth -top rx_byte, check -assert; prints
#                                     the cell count (log: build/rtl/synth.log)
#   make -f rtl/Makefile reset-test   Icarus: tb/reset_tb.sv (log: build/rtl/reset_test.log)
#
# Outputs go under build/rtl/. TRAIN names the training modules' sources; a missing file fails
# the target (make has no rule for it).
#
# Lint has no waiver: chosel_pkg's unused_pkg uses every constant of the package, so a module
# linted alone raises no unused-parameter warning.

SHELL    := /bin/bash
OUT      := build/rtl
PKG      := rtl/chosel_pkg.sv
DATA     := rtl/deser16.sv rtl/afifo.sv rtl/prbs_chk.sv rtl/regs.sv
TRAIN    ?= rtl/seq.sv rtl/cal.sv rtl/centre.sv rtl/vtrain.sv rtl/scan.sv
SRC      := $(PKG) $(DATA) $(TRAIN) rtl/rx_byte.sv
VERILATOR ?= verilator
YOSYS    ?= yosys
IVERILOG ?= iverilog
VVP      ?= vvp

.PHONY: lint synth reset-test

lint: $(SRC)
	@mkdir -p $(OUT)
	$(VERILATOR) --lint-only -Wall $(SRC) --top-module rx_byte
	@for m in deser16 afifo prbs_chk regs; do \
	    echo "$(VERILATOR) --lint-only -Wall $(PKG) rtl/$$m.sv --top-module $$m"; \
	    $(VERILATOR) --lint-only -Wall $(PKG) rtl/$$m.sv --top-module $$m || exit 1; \
	done
	@echo "lint: clean"

synth: $(SRC)
	@mkdir -p $(OUT)
	$(YOSYS) -q -l $(OUT)/synth.log -p \
	    "read_slang $(SRC); synth -top rx_byte; check -assert; stat" > /dev/null
	@cells=$$(awk '/=== rx_byte ===/ {f = 1} f && /^ +[0-9]+ +cells$$/ {n = $$1} END {print n}' \
	    $(OUT)/synth.log); \
	if [ -z "$$cells" ]; then echo "synth: no cell count in $(OUT)/synth.log"; exit 1; fi; \
	echo "synth: rx_byte, $$cells cells (yosys generic gates; $(OUT)/synth.log)"

reset-test: $(SRC) tb/reset_tb.sv
	@mkdir -p $(OUT)
	$(IVERILOG) -g2012 -o $(OUT)/reset_tb.vvp $(SRC) tb/reset_tb.sv
	@$(VVP) -n $(OUT)/reset_tb.vvp > $(OUT)/reset_test.log; rc=$$?; \
	grep '^reset_test:' $(OUT)/reset_test.log; \
	if [ $$rc -ne 0 ] || ! grep -q '^reset_test: PASS' $(OUT)/reset_test.log; then \
	    echo "reset-test: failed (exit $$rc; $(OUT)/reset_test.log)"; exit 1; fi
