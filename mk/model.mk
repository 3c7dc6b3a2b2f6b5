# Loop model build and tests

MODEL_BUILD   := build/model
MODEL_RTL     := rtl/keesh_logic.sv
MODEL_VOBJ    := $(MODEL_BUILD)/verilated
MODEL_VLIBS   := $(MODEL_VOBJ)/libVkeesh_logic.a $(MODEL_VOBJ)/libverilated.a
MODEL_LIBRARY := model/figures.cpp model/blocks.cpp model/logic_port.cpp model/loop.cpp \
                 model/analysis.cpp model/cli.cpp model/logic_cases.cpp
MODEL_OBJECTS := $(patsubst model/%.cpp,$(MODEL_BUILD)/%.o,$(MODEL_LIBRARY))
MODEL_PROGRAM := $(MODEL_BUILD)/keesh_model
MODEL_BENCH   := $(MODEL_BUILD)/keesh_logic_bench
MODEL_TESTS   := $(MODEL_BUILD)/keesh_model_test
VERILATOR_ROOT_DIR = $(shell verilator --getenv VERILATOR_ROOT)

# CFLAGS and CXXFLAGS from the environment are never used, so that no host tuning such as
# -march=native gets in.
MODEL_CXX      := g++
MODEL_CXXFLAGS  = -std=c++17 -O2 -Wall -Wextra -MMD -MP -Imodel -isystem $(MODEL_VOBJ) \
                  -isystem $(VERILATOR_ROOT_DIR)/include \
                  -isystem $(VERILATOR_ROOT_DIR)/include/vltstd
MODEL_LDFLAGS  := -pthread

.PHONY: model model-test logic-bench

all: model
test: model-test

model: $(MODEL_PROGRAM) $(MODEL_BENCH) $(MODEL_TESTS)

# Verilate the logic
# Every flop starts at a seeded random value instead of 0, so that a missed reset shows.
$(MODEL_VLIBS) &: $(MODEL_RTL)
	@mkdir -p $(MODEL_BUILD)
	rm -rf $(MODEL_VOBJ)
	CFLAGS= CXXFLAGS= verilator --cc --build -j 1 --x-assign unique --x-initial unique \
		--top-module keesh_logic --Mdir $(MODEL_VOBJ) $(abspath $(MODEL_RTL)) \
		> $(MODEL_BUILD)/verilator.log 2>&1 || { tail -n 20 $(MODEL_BUILD)/verilator.log; exit 1; }

# Compile the model
$(MODEL_BUILD)/%.o: model/%.cpp | $(MODEL_VLIBS)
	@mkdir -p $(MODEL_BUILD)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -c -o $@ $<

$(MODEL_BUILD)/keesh_model_test.o: tests/model/keesh_model_test.cpp | $(MODEL_VLIBS)
	@mkdir -p $(MODEL_BUILD)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -c -o $@ $<

$(MODEL_PROGRAM): $(MODEL_BUILD)/main.o $(MODEL_OBJECTS) $(MODEL_VLIBS)
	$(MODEL_CXX) -o $@ $^ $(MODEL_LDFLAGS)

$(MODEL_BENCH): $(MODEL_BUILD)/logic_bench.o $(MODEL_OBJECTS) $(MODEL_VLIBS)
	$(MODEL_CXX) -o $@ $^ $(MODEL_LDFLAGS)

$(MODEL_TESTS): $(MODEL_BUILD)/keesh_model_test.o $(MODEL_OBJECTS) $(MODEL_VLIBS)
	$(MODEL_CXX) -o $@ $^ $(MODEL_LDFLAGS)

-include $(wildcard $(MODEL_BUILD)/*.d)

# Run the unit tests
model-test: $(MODEL_TESTS)
	$(MODEL_TESTS) tests/cases

# Run the logic bench on the synthetic corner figures
logic-bench: $(MODEL_BENCH)
	$(MODEL_BENCH) --tt tests/cases/figures_tt.txt --ss tests/cases/figures_ss.txt \
		--ff tests/cases/figures_ff.txt
