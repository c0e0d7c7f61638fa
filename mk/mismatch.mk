# MISMATCH WRITER TEST
TESTS += test-mismatch

.PHONY: test-mismatch
test-mismatch:
	tests/test_mismatch.sh $(BUILD)/mismatch
