# tb/unit/data.mk: unit benches of the data side of rx_byte (Icarus Verilog). Run from the project
# root:  make -f tb/unit/data.mk
#
#   deser_fifo   deser16 and afifo: stream order, bit-slip, phase tag, unrelated clocks, overflow
#   prbs_chk     the flywheel: lock, no lock, re-seed only on request, histories across words
#   regs         the register map, the write ports, settling, CTRL, STATUS, ERR and NBITS
#
# The benches run one after the other, one simulation at a time. A bench fails the run if it
# does not compile, exits non-zero, or prints no `NAME: PASS` line. A `MISS KEY:` line is a
# listed miss when KEY is in tb/unit/data.misses (printed, not failing); an unlisted MISS fails,
# and so does a listed key that no bench reports any more. Outputs: build/unit/.

SHELL    := /bin/bash
OUT      := build/unit
IVERILOG ?= iverilog
VVP      ?= vvp
MISSES   := tb/unit/data.misses

deser_fifo_SRC := rtl/deser16.sv rtl/afifo.sv tb/unit/deser_fifo_tb.sv
prbs_chk_SRC   := rtl/chosel_pkg.sv rtl/prbs_chk.sv tb/unit/prbs_chk_tb.sv
regs_SRC       := rtl/chosel_pkg.sv rtl/regs.sv tb/unit/regs_tb.sv
BENCHES        := deser_fifo prbs_chk regs

.PHONY: all
all: $(foreach b,$(BENCHES),$($(b)_SRC)) $(MISSES)
	@mkdir -p $(OUT); status=0; \
	for b in $(BENCHES); do \
	    case $$b in \
	        deser_fifo) src="$(deser_fifo_SRC)" ;; \
	        prbs_chk)   src="$(prbs_chk_SRC)" ;; \
	        regs)       src="$(regs_SRC)" ;; \
	    esac; \
	    echo "== $$b"; \
	    if ! $(IVERILOG) -g2012 -o $(OUT)/$$b.vvp $$src > $(OUT)/$$b.compile.log 2>&1; then \
	        cat $(OUT)/$$b.compile.log; echo "$$b: FAIL (does not compile)"; status=1; continue; \
	    fi; \
	    $(VVP) -n $(OUT)/$$b.vvp > $(OUT)/$$b.log 2>&1; rc=$$?; \
	    grep -E '^(FAIL|MISS)' $(OUT)/$$b.log; \
	    if [ $$rc -ne 0 ] || ! grep -q "^$$b: PASS" $(OUT)/$$b.log; then \
	        echo "$$b: FAIL (exit $$rc; $(OUT)/$$b.log)"; status=1; \
	    else grep "^$$b: PASS" $(OUT)/$$b.log; fi; \
	done; \
	listed=$$(grep -vE '^\s*(#|$$)' $(MISSES) | awk '{print $$1}' | sort -u); \
	seen=$$(cat $(addprefix $(OUT)/,$(addsuffix .log,$(BENCHES))) 2>/dev/null | \
	        sed -n 's/^MISS \([A-Za-z0-9_]*\):.*/\1/p' | sort -u); \
	for k in $$seen; do \
	    if ! grep -qx "$$k" <<< "$$listed"; then echo "MISS $$k is not listed in $(MISSES)"; status=1; fi; \
	done; \
	for k in $$listed; do \
	    if ! grep -qx "$$k" <<< "$$seen"; then echo "listed miss $$k no longer shows: take it off $(MISSES)"; status=1; fi; \
	done; \
	echo "== listed misses ($(MISSES)):"; grep -vE '^\s*(#|$$)' $(MISSES) || echo "  none"; \
	if [ $$status -ne 0 ]; then echo "data unit benches: FAIL"; exit 1; fi; \
	echo "data unit benches: PASS"
