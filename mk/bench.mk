# Bench stimulus build

BENCH_BUILD := build/bench
LINE_SO     := $(BENCH_BUILD)/line_sched.so

.PHONY: bench-so

bench-so: $(LINE_SO)

# Build the line schedule for d_cosim
# vlnggen names its output after a .v source, so a build from an .sv source comes out as ".so".
$(LINE_SO): benches/line_sched.sv
	@mkdir -p $(BENCH_BUILD)/line
	rm -rf $(BENCH_BUILD)/line/_obj_dir $(BENCH_BUILD)/line/.so
	cd $(BENCH_BUILD)/line && CFLAGS= CXXFLAGS= ngspice vlnggen -- --top-module line_sched \
		$(abspath $<) > vlnggen.log 2>&1
	@test -f $(BENCH_BUILD)/line/.so || { tail -n 20 $(BENCH_BUILD)/line/vlnggen.log; exit 1; }
	mv $(BENCH_BUILD)/line/.so $@
