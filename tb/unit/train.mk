# train.mk: the training modules' checks (cal, centre, vtrain, scan, seq), run from the
# project root:
#
#   make -f tb/unit/train.mk          lint, Icarus elaboration and the five unit benches
#   make -f tb/unit/train.mk synth    Yosys synthesis of each module; cell counts in
#                                     build/unit-train/synth/MODULE.stat
#   make -f tb/unit/train.mk clean
#
# lint:   verilator --lint-only -Wall on each module alone with the package; any warning fails.
# icarus: each module elaborated alone by iverilog -g2012 (rx_byte's reset test runs on Icarus),
#         and tb_reset: every output of the five known in and after reset, under Icarus.
# sim:    each bench built by Verilator (--binary --timing) and run; a bench passes only if its
#         log has its TB_PASS line and no TB_FAIL line. Benches end by a cycle count (watchdog),
#         never by time; seeds are fixed in the benches.
# Everything is written under build/unit-train/.

SHELL   := /bin/bash
BUILD   := build/unit-train
PKG     := rtl/chosel_pkg.sv
MODS    := cal centre vtrain scan seq
TBDIR   := tb/unit
VFLAGS  := --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style -Wno-TIMESCALEMOD

.PHONY: all lint icarus sim synth clean
.DELETE_ON_ERROR:

all: lint icarus sim
	@echo "train.mk: lint, Icarus elaboration and benches of $(MODS) passed"

lint: $(MODS:%=$(BUILD)/lint/%.ok)
icarus: $(MODS:%=$(BUILD)/icarus/%.ok) $(BUILD)/icarus/tb_reset.ok
sim: $(MODS:%=$(BUILD)/sim/tb_%.ok)
synth: $(MODS:%=$(BUILD)/synth/%.stat)

$(BUILD)/lint/%.ok: rtl/%.sv $(PKG)
	@mkdir -p $(@D)
	@if verilator --lint-only -Wall $(PKG) $< --top-module $* > $(@D)/$*.log 2>&1 \
	   && ! grep -q '%Warning\|%Error' $(@D)/$*.log; then \
	   echo "lint $*: clean"; touch $@; \
	 else cat $(@D)/$*.log; echo "lint $*: FAILED"; exit 1; fi

$(BUILD)/icarus/%.ok: rtl/%.sv $(PKG)
	@mkdir -p $(@D)
	@if iverilog -g2012 -o $(@D)/$*.vvp -s $* $(PKG) $< > $(@D)/$*.log 2>&1 \
	   && ! grep -q 'error' $(@D)/$*.log; then \
	   echo "icarus $*: elaborates"; touch $@; \
	 else cat $(@D)/$*.log; echo "icarus $*: FAILED"; exit 1; fi

# every output of the five modules known in and after reset, under Icarus
$(BUILD)/icarus/tb_reset.ok: $(TBDIR)/tb_reset.sv $(MODS:%=rtl/%.sv) $(PKG)
	@mkdir -p $(@D)
	@iverilog -g2012 -o $(@D)/tb_reset.vvp -s tb_reset $(PKG) $(MODS:%=rtl/%.sv) $< \
	   > $(@D)/tb_reset.build.log 2>&1 && ! grep -q 'error' $(@D)/tb_reset.build.log \
	   || { cat $(@D)/tb_reset.build.log; echo "icarus tb_reset: build FAILED"; exit 1; }
	@vvp -n $(@D)/tb_reset.vvp > $(@D)/tb_reset.log 2>&1; rc=$$?; grep '^TB_' $(@D)/tb_reset.log; \
	 if [ $$rc -eq 0 ] && grep -q '^TB_PASS tb_reset$$' $(@D)/tb_reset.log \
	    && ! grep -q 'TB_FAIL' $(@D)/tb_reset.log; then \
	   echo "icarus tb_reset: passed"; touch $@; \
	 else echo "icarus tb_reset: FAILED (exit $$rc)"; exit 1; fi

TB_COMMON := $(TBDIR)/tb_regs.sv $(TBDIR)/tb_stub.sv $(TBDIR)/tb_words.svh

$(BUILD)/sim/tb_%.ok: $(TBDIR)/tb_%.sv rtl/%.sv $(PKG) $(TB_COMMON)
	@mkdir -p $(@D)
	@echo "sim tb_$*: building"
	@verilator $(VFLAGS) -I$(TBDIR) --top-module tb_$* -Mdir $(BUILD)/obj_tb_$* -o tb_$* \
	   $(PKG) rtl/$*.sv $(TBDIR)/tb_regs.sv $(TBDIR)/tb_stub.sv $< > $(@D)/tb_$*.build.log 2>&1 \
	   || { tail -40 $(@D)/tb_$*.build.log; echo "sim tb_$*: build FAILED"; exit 1; }
	@$(BUILD)/obj_tb_$*/tb_$* > $(@D)/tb_$*.log 2>&1; rc=$$?; \
	 grep -E '^(TB_|tb_)' $(@D)/tb_$*.log; \
	 if [ $$rc -eq 0 ] && grep -q '^TB_PASS tb_$*$$' $(@D)/tb_$*.log \
	    && ! grep -q 'TB_FAIL' $(@D)/tb_$*.log; then \
	   echo "sim tb_$*: passed"; touch $@; \
	 else echo "sim tb_$*: FAILED (exit $$rc, log $(@D)/tb_$*.log)"; exit 1; fi

$(BUILD)/synth/%.stat: rtl/%.sv $(PKG)
	@mkdir -p $(@D)
	@yosys -q -l $(@D)/$*.log -p 'read_slang $(PKG) $<; synth -top $*; tee -o $@ stat' \
	   > /dev/null 2>&1 || { tail -20 $(@D)/$*.log; echo "synth $*: FAILED"; exit 1; }
	@echo "synth $*: $$(grep -E '^ +[0-9]+ +cells$$' $@ | head -1 | awk '{print $$1}') cells," \
	   "$$(grep -E '_DFF' $@ | awk '{s += $$1} END {print s}') flip-flops"

clean:
	rm -rf $(BUILD)
