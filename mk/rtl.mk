.DEFAULT_GOAL := all

RTL_SOURCES := $(wildcard rtl/*.sv)
RTL_BENCH := $(BUILD)/rtl/nosgear_core_tb
RESET_BENCH := $(BUILD)/rtl/nosgear_reset_tb
COSIM_IMAGE := $(BUILD)/cosim/nosgear_cosim

ALL += $(RTL_BENCH) $(RESET_BENCH) $(COSIM_IMAGE)
TESTS += test-rtl test-rtl-reset test-rtl-lint test-rtl-synth test-cosim-smoke

# The bench and the wrapper come first, so that their timescale covers the logic.
$(RTL_BENCH): tests/rtl/nosgear_core_tb.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(RESET_BENCH): tests/rtl/nosgear_reset_tb.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# d_cosim loads this vvp image through ivlng (sim_args names it first).
$(COSIM_IMAGE): bench/cosim/nosgear_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

.PHONY: test-rtl test-rtl-reset test-rtl-lint test-rtl-synth test-cosim-smoke
test-rtl: $(RTL_BENCH)
	vvp -n $(RTL_BENCH)

test-rtl-reset: $(RESET_BENCH)
	vvp -n $(RESET_BENCH) > $(BUILD)/rtl/reset.log; status=$$?; cat $(BUILD)/rtl/reset.log; \
	  test $$status -eq 0 && grep -qx 'unknown_outputs = 0' $(BUILD)/rtl/reset.log

test-rtl-lint: $(RTL_SOURCES)
	verilator --lint-only -Wall --top-module nosgear_core $(RTL_SOURCES)

# After flattening, every bit of p and ext must come straight from a flop.
test-rtl-synth: $(RTL_SOURCES)
	@mkdir -p $(BUILD)/rtl
	yosys -q -l $(BUILD)/rtl/synth.log -p 'read_slang $(RTL_SOURCES); synth -top nosgear_core; check -assert; select -assert-none t:$$_DLATCH* t:$$_SR*; stat; flatten; opt_clean; select -assert-count 4 o:p o:ext %u %ci2 t:$$_DFF* %i; select -assert-none o:p o:ext %u %ci2 t:* %i t:$$_DFF* %d'
	@grep -m1 ' cells$$' $(BUILD)/rtl/synth.log

test-cosim-smoke: $(COSIM_IMAGE) bench/cosim/smoke.sp
	@rm -rf $(BUILD)/cosim/smoke && mkdir -p $(BUILD)/cosim/smoke
	ln -s $(abspath $(COSIM_IMAGE)) $(BUILD)/cosim/smoke/nosgear_cosim
	printf 'set num_threads=1\n' > $(BUILD)/cosim/smoke/.spiceinit
	cd $(BUILD)/cosim/smoke && ngspice -b $(CURDIR)/bench/cosim/smoke.sp > smoke.log 2>&1; status=$$?; \
	  grep '^smoke:' smoke.log; \
	  test $$status -eq 0 && grep -q '^smoke: passed' smoke.log
