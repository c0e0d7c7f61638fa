# The first explicit rule in an included fragment would otherwise become the default goal.
.DEFAULT_GOAL := all

MEAS_LIBRARY := $(BUILD)/meas/libnosmeas.a
MEAS_OBJECTS := $(BUILD)/meas/waveform.o $(BUILD)/meas/measure.o
MEAS_TOOL := $(BUILD)/bin/nosmeas
MEAS_TESTS := $(BUILD)/bin/test_nosmeas

ALL += $(MEAS_TOOL)
TESTS += test-meas

$(BUILD)/meas/%.o: meas/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -MMD -MP -c $< -o $@

$(BUILD)/meas/test_nosmeas.o: tests/test_nosmeas.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imeas -MMD -MP -c $< -o $@

$(MEAS_LIBRARY): $(MEAS_OBJECTS)
	$(AR) rcs $@ $^

$(MEAS_TOOL): $(BUILD)/meas/main.o $(MEAS_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(MEAS_TESTS): $(BUILD)/meas/test_nosmeas.o $(MEAS_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

.PHONY: test-meas
test-meas: $(MEAS_TOOL) $(MEAS_TESTS)
	$(MEAS_TESTS) $(MEAS_TOOL) tests/cases $(BUILD)/meas/cases

-include $(wildcard $(BUILD)/meas/*.d)

# LOOP STEP CHECK
# The step check is a design bench, kept out of the sign-off configuration.
LOOP_CORNER ?= tt

.PHONY: loop-step-check
loop-step-check: all
	signoff sim bench/blocks.toml loop_step_check --corner $(LOOP_CORNER)
