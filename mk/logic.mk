# Logic build and tests

LOGIC_BUILD := build/logic
LOGIC_RTL   := rtl/keesh_cosim.sv rtl/keesh_logic.sv
LOGIC_SO    := $(LOGIC_BUILD)/keesh_cosim.so
LOGIC_TB    := $(LOGIC_BUILD)/keesh_logic_tb.vvp

.PHONY: logic-so logic-test logic-reset logic-synth logic-loop logic-start

logic-so: $(LOGIC_SO)

# Build the d_cosim library with Verilator
# vlnggen names its output after a .v source, so a build from .sv sources comes out as ".so" and is
# renamed. CFLAGS and CXXFLAGS are cleared so that no host tuning such as -march=native gets in.
$(LOGIC_SO): $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	rm -rf $(LOGIC_BUILD)/_obj_dir $(LOGIC_BUILD)/.so
	cd $(LOGIC_BUILD) && CFLAGS= CXXFLAGS= ngspice vlnggen -- --top-module keesh_cosim \
		$(abspath $(LOGIC_RTL)) > vlnggen.log 2>&1
	@test -f $(LOGIC_BUILD)/.so || { tail -n 20 $(LOGIC_BUILD)/vlnggen.log; exit 1; }
	mv $(LOGIC_BUILD)/.so $@

# Run the Icarus testbench and the reset test
logic-test: $(LOGIC_TB) logic-reset
	vvp -N $<

logic-reset:
	$(PYTHON) benches/logic_reset.py

$(LOGIC_TB): rtl/keesh_logic.sv tests/rtl/keesh_logic_tb.sv
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -o $@ $^

# Synthesise with Yosys and count the generic cells
logic-synth:
	@mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp yosys -p "read_slang rtl/keesh_logic.sv; synth -top keesh_logic; stat" \
		> $(LOGIC_BUILD)/synth.log 2>&1 || { tail -n 20 $(LOGIC_BUILD)/synth.log; exit 1; }
	@grep -E "^ +[0-9]+ cells$$" $(LOGIC_BUILD)/synth.log | tail -n 1

# Close the behavioural loop around the logic
logic-loop: $(LOGIC_SO)
	ngspice -b behavioural/loop_beh.sp

# Start the behavioural loop cold, through the bias wait and the search
logic-start: $(LOGIC_SO)
	ngspice -b behavioural/loop_start_beh.sp
