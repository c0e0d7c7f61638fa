# CORNER CROSSINGS AND DOUBLED WIRE LOADS
# Studies outside CI. Every recipe is one signoff sim call on one core, so that make -j3 runs
# three at a time. Each call empties its own --out folder and leaves spec/values.csv there.
.DEFAULT_GOAL := all

STUDY_CONFIG := signoff/nosgear.toml
STUDY_RUN := $(BUILD)/signoff
STUDY_CORNERS := tt ss_hot ff_cold

# CROSSINGS
# A crossing is a locked corner with its temperature, supply or passives moved to the other
# end of the range, so the benches keep the corner's name in SIGNOFF_CORNER.
CROSSING_BENCHES := refrx bbpd divider outbuf dco
CROSSINGS := slow_cold fast_hot_low_supply slow_passives_low fast_passives_high
crossing_slow_cold := --corner ss_hot --at temp=-40
crossing_fast_hot_low_supply := --corner ff_cold --at temp=125 --at vdd=0.665
crossing_slow_passives_low := --corner ss_hot --at rspread=0.85 --at cspread=0.85
crossing_fast_passives_high := --corner ff_cold --at rspread=1.15 --at cspread=1.15
CROSSING_TARGETS := $(addprefix crossing-,$(CROSSINGS))

.PHONY: crossings $(CROSSING_TARGETS)
crossings: $(CROSSING_TARGETS)

$(CROSSING_TARGETS): crossing-%: all
	signoff sim $(STUDY_CONFIG) $(CROSSING_BENCHES) $(crossing_$*) -j 1 --out $(STUDY_RUN)/crossing_$*

# The model bench at the slow and cold crossing, and its fit copied to tests/cases, where the
# cold_crossing bench runs the cold sweep on it. A row that the model bench misses there makes
# signoff sim fail, so the copy asks only for the fit.
CROSSING_MODEL_RUN := $(STUDY_RUN)/crossing_model_slow_cold
CROSSING_MODEL_FIT := $(CROSSING_MODEL_RUN)/spec/model/ss_hot_temp_-40.0/fit.txt

.PHONY: crossing-model-slow_cold
crossing-model-slow_cold: all
	-signoff sim $(STUDY_CONFIG) model $(crossing_slow_cold) -j 1 --out $(CROSSING_MODEL_RUN)
	test -s $(CROSSING_MODEL_FIT)
	{ echo "# copied by make crossing-model-slow_cold (mk/studies.mk) on $$(date -u +%Y-%m-%d) from the model bench at the slow and cold crossing, ss_hot with temp = -40; the generator is bench/model.sh"; \
	  cat $(CROSSING_MODEL_FIT); } > tests/cases/fit_slow_cold.txt

# WIRE LOADS
# The long benches run one corner a call and the short ones share a call. The logic bench has
# no transistor and no corner, so wlscale does not reach it.
WIRE_LOAD_LONG := loop dco model
WIRE_LOAD_SHORT := refrx bbpd divider outbuf
WIRE_LOAD_RUN := $(STUDY_RUN)/wire_loads
WIRE_LOAD_TARGETS := $(foreach bench,$(WIRE_LOAD_LONG),$(addprefix wire-load-$(bench)-,$(STUDY_CORNERS))) wire-load-short wire-load-mismatch
WIRE_LOAD_REFERENCE ?= doc/figures_signoff.csv

.PHONY: wire-loads wire-load-table wire-load-runs wire-load-short wire-load-mismatch wire-load-reference-signoff
# A missed row makes its run fail, so the runs go on past failures (-k) and the table is written
# from whatever they left, with every missing figure named. The target still fails after it.
wire-loads: all
	$(MAKE) -k wire-load-runs; runs=$$?; \
	$(MAKE) wire-load-table; table=$$?; \
	test $$runs -eq 0 && test $$table -eq 0

wire-load-runs: $(WIRE_LOAD_TARGETS)

$(filter-out wire-load-short wire-load-mismatch,$(WIRE_LOAD_TARGETS)): wire-load-%: all
	signoff sim $(STUDY_CONFIG) $(firstword $(subst -, ,$*)) --corner $(patsubst $(firstword $(subst -, ,$*))-%,%,$*) \
		--at wlscale=2 -j 1 --out $(WIRE_LOAD_RUN)/$*

wire-load-short: all
	signoff sim $(STUDY_CONFIG) $(WIRE_LOAD_SHORT) --corner tt,ss_hot,ff_cold \
		--at wlscale=2 -j 1 --out $(WIRE_LOAD_RUN)/short

# The mismatch rows are judged at tt alone.
wire-load-mismatch: all
	signoff sim $(STUDY_CONFIG) dco_mismatch bbpd_mismatch --corner tt \
		--at wlscale=2 -j 1 --out $(WIRE_LOAD_RUN)/mismatch-tt

# The wlscale = 1 reference from the figures of the last whole sign-off run (make check).
wire-load-reference-signoff:
	test -s $(STUDY_RUN)/nosgear/spec/values.csv
	cp $(STUDY_RUN)/nosgear/spec/values.csv $(WIRE_LOAD_REFERENCE)

# From the runs already under $(WIRE_LOAD_RUN), with no run of its own.
wire-load-table:
	tools/gen_wire_load_table.sh $(WIRE_LOAD_REFERENCE) $(WIRE_LOAD_RUN)/*/spec/values.csv > $(WIRE_LOAD_RUN)/table.md; \
		status=$$?; echo "wire-load table: $(WIRE_LOAD_RUN)/table.md"; exit $$status

# REFERENCE AT WLSCALE 1
# The DCO and the short benches at wlscale = 1 from the same sources, for a design that no CI run
# has measured. wire-load-reference-csv writes their figures as the table's reference. As with
# wire-loads, the runs go on past a missed row and the target still fails after the file.
REFERENCE_RUN := $(STUDY_RUN)/wire_load_reference
REFERENCE_TARGETS := $(addprefix wire-load-reference-dco-,$(STUDY_CORNERS)) wire-load-reference-short

.PHONY: wire-load-reference wire-load-reference-runs wire-load-reference-csv $(REFERENCE_TARGETS)
wire-load-reference: all
	$(MAKE) -k wire-load-reference-runs; runs=$$?; \
	$(MAKE) wire-load-reference-csv; written=$$?; \
	test $$runs -eq 0 && test $$written -eq 0

wire-load-reference-runs: $(REFERENCE_TARGETS)

$(addprefix wire-load-reference-dco-,$(STUDY_CORNERS)): wire-load-reference-dco-%: all
	signoff sim $(STUDY_CONFIG) dco --corner $* -j 1 --out $(REFERENCE_RUN)/dco-$*

wire-load-reference-short: all
	signoff sim $(STUDY_CONFIG) $(WIRE_LOAD_SHORT) --corner tt,ss_hot,ff_cold -j 1 --out $(REFERENCE_RUN)/short

# Every run must have left its figures, or the reference would silently lose rows.
wire-load-reference-csv:
	set -e; files="$(foreach corner,$(STUDY_CORNERS),$(REFERENCE_RUN)/dco-$(corner)/spec/values.csv) $(REFERENCE_RUN)/short/spec/values.csv"; \
	for file in $$files; do test -s $$file || { echo "missing $$file" >&2; exit 1; }; done; \
	{ echo "row,where,value,unit,netlist"; for file in $$files; do tail -n +2 $$file; done; } > $(WIRE_LOAD_REFERENCE).tmp; \
	mv $(WIRE_LOAD_REFERENCE).tmp $(WIRE_LOAD_REFERENCE)
