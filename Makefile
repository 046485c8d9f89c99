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
SIZING = sizing/$(KIT).spice sizing/$(KIT).tcl sizing/$(KIT).md
LIBRARY = $(wildcard tcl/yarrowgen/*.tcl) kits/$(KIT).tcl
SIZES = yg_pair_min yg_pair_2x2 yg_pair_large yg_mirror_n1x4_min yg_mirror_n2x4 yg_mirror_p2x6_large \
	yg_caparray_4x2 yg_caparray_32x8 yg_tgpair_min yg_tgpair_large yg_tgpair_long yg_csinv_min yg_csinv_f4 yg_csinv_large \
	yg_corebias_min yg_corebias_large
CELLS = yg_pair_ptat yg_mirror_f2i yg_mirror_sub yg_caparray_cs yg_tgpair_cs yg_tgpair_f2i yg_csinv_vco yg_corebias $(SIZES)
PRIMS = $(foreach cell,$(CELLS),$(BUILD)/mag/$(cell).mag $(BUILD)/spice/$(cell).spice)
BUILT_KITS = sky130 sg13g2
CONFIG = signoff/prims_$(KIT).toml

JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

# Run a step and print its seconds: $(TIMED) NAME COMMAND...
TIMED = sh -c 'start=$$(date +%s); "$$@"; code=$$?; echo "== step $$0: $$(($$(date +%s) - start)) s"; exit $$code'

.PHONY: all size size-check ron-settling size-check-all attempts layout layout-all check test prepare signoff signoff-all compare clean

all: signoff-all

# Size the core from eqs. (4) to (7), by hand: it rewrites the committed sizing/KIT.spice, .tcl and .md
size:
	rm -f $(SIZING)
	tclsh sizing/size.tcl $(KIT) -request sizing/$(KIT).req
	for file in $(SIZING); do test -s $$file || { echo "$$file was not written"; exit 1; }; done

# Hold the committed sizing files to their run, their inputs and one operating point
size-check:
	@$(TIMED) size-check-$(KIT) tclsh sizing/check.tcl $(KIT) $(if $(SIZING_DIR),-dir $(SIZING_DIR))

size-check-all:
	for kit in $(BUILT_KITS); do $(MAKE) size-check KIT=$$kit || exit 1; done

# Simulate the earlier sizes of the request's line_attempts, by hand: it rewrites sizing/KIT_attempts.md
attempts: sizing/$(KIT).req
	rm -f sizing/$(KIT)_attempts.md
	tclsh sizing/size.tcl $(KIT) -request sizing/$(KIT).req -build $(BUILD)/attempts \
		-out $(BUILD)/attempts -attempts sizing/$(KIT)_attempts.md
	test -s sizing/$(KIT)_attempts.md

# Draw the primitives at the sensor's sizes and at the sizes of layout/sizes_KIT.tcl
layout: $(PRIMS)

$(PRIMS) &: layout/prims.tcl layout/sizes_$(KIT).tcl $(LIBRARY) sizing/$(KIT).tcl
	rm -f $(PRIMS)
	mkdir -p $(BUILD)
	KIT=$(KIT) $(MAGIC) layout/prims.tcl > $(BUILD)/layout.log 2>&1 || { cat $(BUILD)/layout.log; exit 1; }
	grep '^prims.tcl:' $(BUILD)/layout.log
	for file in $(PRIMS); do test -s $$file || { echo "$$file was not written"; exit 1; }; done

# Run the second simulation of the switch settling, by hand, with the kit's .lib line from PDK_ROOT
ron-settling:
	mkdir -p build/sky130
	rm -f build/sky130/ss.lib.spice
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ss" > build/sky130/ss.lib.spice
	ngspice -b doc/checks/ron_settling.spice

# Compare the core connections on both kits, by hand: it rewrites doc/core_sky130_sg13g2.md
compare:
	rm -f doc/core_sky130_sg13g2.md
	tclsh sizing/compare.tcl
	test -s doc/core_sky130_sg13g2.md

# Run the own tests alone: TESTS narrows the files (such as kit.test) and YG_KITS the kits
check:
	@$(TIMED) check env YG_KITS="$(or $(YG_KITS),$(BUILT_KITS))" YG_JOBS=$(JOBS) tclsh tests/run.tcl $(TESTS)

# Draw every kit's primitives
layout-all: $(foreach kit,$(BUILT_KITS),layout-$(kit))

layout-%:
	@$(TIMED) layout-$* $(MAKE) layout KIT=$*

# Judge the kit's primitive configuration with signoff
signoff: layout
	rm -f build/signoff/prims_$(KIT)/report.json
	@$(TIMED) signoff-$(KIT) signoff run $(CONFIG)
	test -s build/signoff/prims_$(KIT)/report.json || { echo "$(CONFIG) left no report"; exit 1; }

# Draw and judge every kit in turn
signoff-all:
	for kit in $(BUILT_KITS); do $(MAKE) signoff KIT=$$kit || exit 1; done

# Run the own tests, the size checks and both kits' layouts side by side, then judge each kit
prepare: check size-check-all layout-all

test:
	$(MAKE) -j$(JOBS) --output-sync=target prepare
	$(MAKE) signoff-all

clean:
	rm -rf build
