# DCO NETLIST
# build/spice/dco.sp is compared with the committed spice/dco.sp, so the two must stay equal.
ALL += $(BUILD)/spice/dco.sp

$(BUILD)/spice/dco.sp: tools/gen_dco.sh
	@mkdir -p $(@D)
	tools/gen_dco.sh > $@.tmp
	mv $@.tmp $@

# Writes spice/dco.sp from the generator, for a fault that patches the generator.
.PHONY: dco-netlist
dco-netlist:
	tools/gen_dco.sh > spice/dco.sp.tmp
	mv spice/dco.sp.tmp spice/dco.sp

# TOP NETLIST
ALL += $(BUILD)/spice/nosgear.sp

$(BUILD)/spice/nosgear.sp: tools/gen_top.sh
	@mkdir -p $(@D)
	tools/gen_top.sh > $@.tmp
	mv $@.tmp $@

# LINE BOUNCE
# The DCO bench with its code-line bounce comparison, which no row reads and CI leaves out.
.PHONY: dco-bounce
dco-bounce: all
	DCO_BOUNCE=1 signoff sim signoff/nosgear.toml dco --corner tt,ss_hot,ff_cold -j 1 --out $(BUILD)/signoff/dco_bounce
