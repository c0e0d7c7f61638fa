.DEFAULT_GOAL := all

RTL_SOURCES := $(wildcard rtl/*.sv)
RTL_BENCH := $(BUILD)/rtl/nosgear_core_tb
COSIM_IMAGE := $(BUILD)/cosim/nosgear_cosim

ALL += $(RTL_BENCH) $(COSIM_IMAGE)
TESTS += test-rtl test-rtl-synth test-cosim-smoke

# The bench and the wrapper come first, so that their timescale covers the logic.
$(RTL_BENCH): tests/rtl/nosgear_core_tb.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# d_cosim loads this vvp image through ivlng (sim_args names it first).
$(COSIM_IMAGE): bench/cosim/nosgear_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

.PHONY: test-rtl test-rtl-synth test-cosim-smoke
test-rtl: $(RTL_BENCH)
	vvp -n $(RTL_BENCH)

test-rtl-synth: $(RTL_SOURCES)
	@mkdir -p $(BUILD)/rtl
	yosys -q -l $(BUILD)/rtl/synth.log -p 'read_slang $(RTL_SOURCES); synth -top nosgear_core; check -assert; select -assert-none t:$$_DLATCH* t:$$_SR*; stat'
	@grep -m1 ' cells$$' $(BUILD)/rtl/synth.log

test-cosim-smoke: $(COSIM_IMAGE) bench/cosim/smoke.sp
	@rm -rf $(BUILD)/cosim/smoke && mkdir -p $(BUILD)/cosim/smoke
	ln -s $(abspath $(COSIM_IMAGE)) $(BUILD)/cosim/smoke/nosgear_cosim
	printf 'set num_threads=1\n' > $(BUILD)/cosim/smoke/.spiceinit
	cd $(BUILD)/cosim/smoke && ngspice -b $(CURDIR)/bench/cosim/smoke.sp > smoke.log 2>&1; status=$$?; \
	  grep '^smoke:' smoke.log; \
	  test $$status -eq 0 && grep -q '^smoke: passed' smoke.log
