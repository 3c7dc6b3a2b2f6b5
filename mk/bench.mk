# Bench stimulus build

BENCH_BUILD := build/bench
SCHED_SO    := $(BENCH_BUILD)/segment_sched.so

.PHONY: bench-so

bench-so: $(SCHED_SO)

# Build the segment schedule for d_cosim
# vlnggen names its output after a .v source, so a build from an .sv source comes out as ".so".
$(SCHED_SO): benches/segment_sched.sv
	@mkdir -p $(BENCH_BUILD)
	rm -rf $(BENCH_BUILD)/_obj_dir $(BENCH_BUILD)/.so
	cd $(BENCH_BUILD) && CFLAGS= CXXFLAGS= ngspice vlnggen -- --top-module segment_sched \
		$(abspath $<) > vlnggen.log 2>&1
	@test -f $(BENCH_BUILD)/.so || { tail -n 20 $(BENCH_BUILD)/vlnggen.log; exit 1; }
	mv $(BENCH_BUILD)/.so $@

LINE_SO := $(BENCH_BUILD)/line_sched.so

bench-so: $(LINE_SO)

# Build the line schedule for d_cosim
$(LINE_SO): benches/line_sched.sv
	@mkdir -p $(BENCH_BUILD)/line
	rm -rf $(BENCH_BUILD)/line/_obj_dir $(BENCH_BUILD)/line/.so
	cd $(BENCH_BUILD)/line && CFLAGS= CXXFLAGS= ngspice vlnggen -- --top-module line_sched \
		$(abspath $<) > vlnggen.log 2>&1
	@test -f $(BENCH_BUILD)/line/.so || { tail -n 20 $(BENCH_BUILD)/line/vlnggen.log; exit 1; }
	mv $(BENCH_BUILD)/line/.so $@
