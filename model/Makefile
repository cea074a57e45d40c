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
