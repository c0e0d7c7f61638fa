# BEHAVIOURAL VIEW TESTS
.DEFAULT_GOAL := all

BEHAVIOURAL_RUN ?= $(BUILD)/behavioural
BEHAVIOURAL_VIEWS := refrx bbpd dco divider outbuf
BEHAVIOURAL_TESTS := $(addprefix test-behavioural-,$(BEHAVIOURAL_VIEWS))

TESTS += test-behavioural

.PHONY: test-behavioural $(BEHAVIOURAL_TESTS)
test-behavioural: $(BEHAVIOURAL_TESTS)

# A deck passes only on a result line with no failure and a clean log, because ngspice can
# stop a run early and still exit with 0.
$(BEHAVIOURAL_TESTS): test-behavioural-%: tests/behavioural/%.sp spice/behavioural/%.sp spice/behavioural/defaults.sp
	@mkdir -p $(BEHAVIOURAL_RUN)/$*
	@printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\n' > $(BEHAVIOURAL_RUN)/$*/.spiceinit
	@cd $(BEHAVIOURAL_RUN)/$* && log=$$PWD/ngspice.log; \
	timeout 600 ngspice -b $(CURDIR)/tests/behavioural/$*.sp > $$log 2>&1; status=$$?; \
	result=$$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' $$log | tail -n 1); \
	echo "behavioural $*: $${result:-no result line} ($$log)"; \
	test $$status -eq 0 || { echo "behavioural $*: ngspice exited with $$status"; exit 1; }; \
	if grep -qE 'Error|ERROR|[Tt]imestep too small|aborted' $$log; then \
		grep -E 'Error|ERROR|[Tt]imestep too small|aborted' $$log | head -n 5; exit 1; fi; \
	echo "$$result" | grep -qE '^[1-9][0-9]* passed, 0 failed$$'
