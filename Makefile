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
.PHONY: check signoff model loop loop-whole dco phase-noise
check: all test
	signoff run signoff/nosgear.toml

signoff: all
	signoff run signoff/nosgear.toml

model: all
	signoff sim signoff/nosgear.toml model --corner tt

loop: all
	signoff sim signoff/nosgear.toml loop --corner tt

# The whole-transistor run at every corner, whichever corners the sign-off run splits.
loop-whole: all
	LOOP_SPLIT_CORNERS= signoff sim signoff/nosgear.toml loop --corner tt,ss_hot,ff_cold --out build/signoff/loop_whole

# One call for all three corners, because every signoff sim empties its run folder and the
# tuning plot reads the three tables from it.
dco: all
	signoff sim signoff/nosgear.toml dco --corner tt,ss_hot,ff_cold

# The model's phase noise at tt by source, from the fit of the last model run at tt, or FIT=file
phase-noise: all
	tools/plots.sh phase-noise $(FIT)
