# LOOP MODEL
.DEFAULT_GOAL := all

MODEL_VERILATED := $(BUILD)/model/verilated
MODEL_CORE := $(MODEL_VERILATED)/libVnosgear_core.a
MODEL_SOURCES := $(filter-out model/main.cpp,$(wildcard model/*.cpp))
MODEL_OBJECTS := $(patsubst model/%.cpp,$(BUILD)/model/%.o,$(MODEL_SOURCES))
MODEL_LIBRARY := $(BUILD)/model/libnosgear_model.a
MODEL_TOOL := $(BUILD)/bin/nosgear_model
MODEL_TESTS := $(BUILD)/bin/test_nosgear_model
MODEL_VERILATOR_ROOT := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
MODEL_FLAGS := -Imodel -isystem $(MODEL_VERILATED) -isystem $(MODEL_VERILATOR_ROOT)/include -isystem $(MODEL_VERILATOR_ROOT)/include/vltstd
MODEL_LINK := $(MODEL_CORE) $(MODEL_VERILATED)/libverilated.a -pthread

ALL += $(MODEL_TOOL)
TESTS += test-model

# Verilator builds the logic and its own runtime with its default flags, one job.
$(MODEL_CORE): $(wildcard rtl/*.sv)
	@test -n "$(MODEL_VERILATOR_ROOT)" || { echo "verilator not found"; exit 1; }
	@rm -rf $(MODEL_VERILATED) && mkdir -p $(MODEL_VERILATED)
	verilator --cc --top-module nosgear_core -Mdir $(MODEL_VERILATED) --build -j 1 $(wildcard rtl/*.sv) > $(MODEL_VERILATED)/verilator.log 2>&1 || { tail -n 20 $(MODEL_VERILATED)/verilator.log; exit 1; }

$(BUILD)/model/%.o: model/%.cpp $(MODEL_CORE)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) -MMD -MP -c $< -o $@

$(BUILD)/model/test_model.o: tests/model/test_model.cpp $(MODEL_CORE)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) -MMD -MP -c $< -o $@

$(MODEL_LIBRARY): $(MODEL_OBJECTS)
	$(AR) rcs $@ $^

$(MODEL_TOOL): $(BUILD)/model/main.o $(MODEL_LIBRARY) $(MODEL_CORE)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(BUILD)/model/main.o $(MODEL_LIBRARY) $(MODEL_LINK) -o $@

$(MODEL_TESTS): $(BUILD)/model/test_model.o $(MODEL_LIBRARY) $(MODEL_CORE)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(BUILD)/model/test_model.o $(MODEL_LIBRARY) $(MODEL_LINK) -o $@

.PHONY: test-model
test-model: $(MODEL_TOOL) $(MODEL_TESTS)
	$(MODEL_TESTS) $(MODEL_TOOL) tests/model $(BUILD)/model/cases

-include $(wildcard $(BUILD)/model/*.d)
