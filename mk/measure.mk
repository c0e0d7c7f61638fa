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
# signoff sim needs a configuration that names the bench. This one is written under build/ so
# that the sign-off run never picks it up.
LOOP_CORNER ?= tt
LOOP_STEP_CONFIG := $(BUILD)/loop_step/loop_step.toml

.PHONY: loop-step-check
loop-step-check: all
	@mkdir -p $(dir $(LOOP_STEP_CONFIG))
	@printf '%s\n' 'include = "signoff/nosgear.limits.toml"' 'name = "loop_step"' '' \
	  '[library]' 'cells = ["refrx", "bbpd", "dco", "divider", "outbuf"]' 'schematic = "spice/{cell}.sp"' '' \
	  '[models]' 'no_liberty = "the blocks are analog and have no Liberty view"' '' \
	  '[[bench]]' 'name = "loop_step_check"' 'command = "bench/loop_step_check.sh"' \
	  'cell = ["refrx", "bbpd", "dco", "divider", "outbuf"]' 'minutes = 60' > $(LOOP_STEP_CONFIG)
	signoff sim $(LOOP_STEP_CONFIG) loop_step_check --corner $(LOOP_CORNER)
