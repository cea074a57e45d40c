# The Chosel model: build/bin/chosel and its tests, build/bin/chosel_tests.
# Paths from the project's root; objects in build/model/. Only the C++ standard library.
ROOT   := ..
BUILD  := $(ROOT)/build
OBJDIR := $(BUILD)/model
BINDIR := $(BUILD)/bin

CXX      := g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
DEPFLAGS  = -MMD -MP

# src/ (the program's parts), src/link/ (the bit-by-bit link model), host/ (the host's fit,
# placement and mapping)
LIB_SRC  := $(filter-out src/main.cpp,$(wildcard src/*.cpp)) $(wildcard src/link/*.cpp) $(wildcard host/*.cpp)
TEST_SRC := $(wildcard tests/*.cpp)
LIB_OBJ  := $(patsubst %.cpp,$(OBJDIR)/%.o,$(LIB_SRC))
MAIN_OBJ := $(OBJDIR)/src/main.o
TEST_OBJ := $(patsubst tests/%.cpp,$(OBJDIR)/tests/%.o,$(TEST_SRC))

.PHONY: all test clean
all: $(BINDIR)/chosel

$(BINDIR)/chosel: $(LIB_OBJ) $(MAIN_OBJ)
	@mkdir -p $(BINDIR)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BINDIR)/chosel_tests: $(LIB_OBJ) $(TEST_OBJ)
	@mkdir -p $(BINDIR)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(OBJDIR)/src/%.o: src/%.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(DEPFLAGS) -Isrc -c -o $@ $<

$(OBJDIR)/host/%.o: host/%.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(DEPFLAGS) -Isrc -Ihost -c -o $@ $<

$(OBJDIR)/tests/%.o: tests/%.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(DEPFLAGS) -Isrc -Ihost -c -o $@ $<

# The tests read the hand-written cases in tests/cases/, write their synthetic waveforms in
# build/model/testtmp/, and run build/bin/chosel for the command-line refusals.
test: $(BINDIR)/chosel_tests $(BINDIR)/chosel
	@rm -rf $(OBJDIR)/testtmp && mkdir -p $(OBJDIR)/testtmp
	$(BINDIR)/chosel_tests $(ROOT)/tests/cases $(OBJDIR)/testtmp $(BINDIR)/chosel

clean:
	rm -rf $(OBJDIR) $(BINDIR)/chosel $(BINDIR)/chosel_tests

-include $(LIB_OBJ:.o=.d) $(MAIN_OBJ:.o=.d) $(TEST_OBJ:.o=.d)

# ---- the logic closed around the model: the Verilated rx_byte (rtl/) with the trainer
# (model/train/), the logic bench (tb/logic_bench.cpp) and chosel_link (train/main.cpp: training
# and margin for the link and lane benches). Verilator's own library is built
# with the model; no -march option (gcc 12 miscompiles with the native one on some hosts).
VERILATOR ?= verilator
VROOT     := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
VDIR      := $(BUILD)/verilated
RTL_SRC   := $(ROOT)/rtl/chosel_pkg.sv $(filter-out $(ROOT)/rtl/chosel_pkg.sv,$(wildcard $(ROOT)/rtl/*.sv))
VLIB      := $(VDIR)/Vrx_byte__ALL.a $(VDIR)/libverilated.a
TRAIN_SRC := $(filter-out train/main.cpp,$(wildcard train/*.cpp))
TRAIN_OBJ := $(patsubst train/%.cpp,$(OBJDIR)/train/%.o,$(TRAIN_SRC))
VINC      := -I$(VDIR) -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd

.PHONY: link
link: $(BINDIR)/logic_bench $(BINDIR)/chosel_link

$(VDIR)/Vrx_byte__ALL.a: $(RTL_SRC)
	@test -n "$(VROOT)" || { echo "error: verilator is not installed" >&2; exit 1; }
	@rm -rf $(VDIR)
	$(VERILATOR) --cc --build -j 2 -O3 --x-assign fast --x-initial fast -CFLAGS -O2 \
	    --top-module rx_byte -Mdir $(VDIR) $(RTL_SRC) > $(BUILD)/verilate.log 2>&1 \
	    || { tail -30 $(BUILD)/verilate.log >&2; exit 1; }
$(VDIR)/libverilated.a: $(VDIR)/Vrx_byte__ALL.a

$(OBJDIR)/train/%.o: train/%.cpp $(VDIR)/Vrx_byte__ALL.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(DEPFLAGS) -Isrc -Ihost -Itrain $(VINC) -c -o $@ $<

$(OBJDIR)/tb/logic_bench.o: $(ROOT)/tb/logic_bench.cpp $(VDIR)/Vrx_byte__ALL.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(DEPFLAGS) -Isrc -Ihost -Itrain $(VINC) -c -o $@ $<

$(BINDIR)/logic_bench: $(OBJDIR)/tb/logic_bench.o $(TRAIN_OBJ) $(LIB_OBJ) $(VLIB)
	@mkdir -p $(BINDIR)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

$(BINDIR)/chosel_link: $(OBJDIR)/train/main.o $(TRAIN_OBJ) $(LIB_OBJ) $(VLIB)
	@mkdir -p $(BINDIR)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

-include $(TRAIN_OBJ:.o=.d) $(OBJDIR)/train/main.d $(OBJDIR)/tb/logic_bench.d
