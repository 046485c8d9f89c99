# yarrowgen build
#
# Every rule deletes its target first and checks afterwards that it was written, because Magic and
# tclsh can stop early without failing the rule.

KIT ?= sky130
KITS = $(sort $(basename $(notdir $(wildcard kits/*.tcl))))
ifeq ($(filter $(KIT),$(KITS)),)
$(error KIT=$(KIT) is no kit of this project; the kits it knows are: $(KITS))
endif
PDK_ROOT ?= /opt/pdk
MAGICRC_sky130 = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGICRC_sg13g2 = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC_$(KIT))
BUILD = build/$(KIT)
LIBRARY = $(wildcard tcl/yarrowgen/*.tcl) kits/$(KIT).tcl
SIZES = yg_pair_min yg_pair_2x2 yg_pair_large yg_mirror_n1x4_min yg_mirror_n2x4 yg_mirror_p2x6_large \
	yg_caparray_4x2 yg_caparray_32x8 yg_tgpair_min yg_tgpair_large yg_tgpair_long yg_csinv_min yg_csinv_f4 yg_csinv_large \
	yg_corebias_min yg_corebias_large
CELLS = yg_pair_1x10 yg_mirror_p1x1 yg_caparray_16x2 yg_tgpair yg_csinv yg_corebias $(SIZES)
PRIMS = $(foreach cell,$(CELLS),$(BUILD)/mag/$(cell).mag $(BUILD)/spice/$(cell).spice)
BUILT_KITS = sky130 sg13g2
CONFIG = signoff/prims_$(KIT).toml

.PHONY: all size attempts layout check test signoff signoff-all compare clean

all: signoff-all

# Size the core from eqs. (4) to (7)
size: $(BUILD)/sizing.spice

$(BUILD)/sizing.spice: sizing/size.tcl sizing/core.tcl tcl/yarrowgen/kit.tcl kits/$(KIT).tcl $(wildcard sizing/$(KIT).req)
	rm -f $(BUILD)/sizing.spice $(BUILD)/sizing.tcl
	tclsh sizing/size.tcl $(KIT) $(if $(wildcard sizing/$(KIT).req),-request sizing/$(KIT).req)
	test -s $(BUILD)/sizing.spice
	test -s $(BUILD)/sizing.tcl

# Simulate the earlier sizes of the request's line_attempts, by hand: it rewrites sizing/KIT_attempts.md
attempts: sizing/$(KIT).req
	rm -f sizing/$(KIT)_attempts.md
	tclsh sizing/size.tcl $(KIT) -request sizing/$(KIT).req -build $(BUILD)/attempts \
		-report $(BUILD)/attempts/report.md -attempts sizing/$(KIT)_attempts.md
	test -s sizing/$(KIT)_attempts.md

# Draw the primitives at the sensor's sizes and at the sizes of layout/sizes_KIT.tcl
layout: $(PRIMS)

$(PRIMS) &: layout/prims.tcl layout/sizes_$(KIT).tcl $(LIBRARY) $(BUILD)/sizing.spice
	rm -f $(PRIMS)
	mkdir -p $(BUILD)
	KIT=$(KIT) $(MAGIC) layout/prims.tcl > $(BUILD)/layout.log 2>&1 || { cat $(BUILD)/layout.log; exit 1; }
	grep '^prims.tcl:' $(BUILD)/layout.log
	for file in $(PRIMS); do test -s $$file || { echo "$$file was not written"; exit 1; }; done

# Compare the core connections on both kits, by hand: it rewrites doc/core_sky130_sg13g2.md
compare: build/sky130/sizing.spice
	rm -f doc/core_sky130_sg13g2.md
	tclsh sizing/compare.tcl
	test -s doc/core_sky130_sg13g2.md

# Run the own tests alone
check:
	tclsh tests/run.tcl

# Judge the kit's primitive configuration with signoff
signoff: layout
	rm -f build/signoff/prims_$(KIT)/report.json
	signoff run $(CONFIG)
	test -s build/signoff/prims_$(KIT)/report.json || { echo "$(CONFIG) left no report"; exit 1; }

# Size, draw and judge every kit in turn
signoff-all:
	for kit in $(BUILT_KITS); do $(MAKE) signoff KIT=$$kit || exit 1; done

test: check signoff-all

clean:
	rm -rf build
