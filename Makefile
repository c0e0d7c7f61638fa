BUILD := build
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror=return-type

.DEFAULT_GOAL := all
ALL :=
TESTS :=

include $(wildcard mk/*.mk)

.PHONY: all test
all: $(ALL)
test: $(TESTS)

# SIGN-OFF
.PHONY: check signoff loop dco
check: test signoff

signoff: all
	signoff run signoff/nosgear.toml

loop: all
	signoff sim signoff/nosgear.toml loop --corner tt

dco: all
	for corner in tt ss_hot ff_cold; do signoff sim signoff/nosgear.toml dco --corner $$corner || exit 1; done
