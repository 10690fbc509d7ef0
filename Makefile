# weft-drive flow

SHELL := /bin/bash
LAUNCH ?=
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS := weft_inv_1 weft_inv_2 weft_inv_4 weft_nand2_1 weft_nor2_1 weft_ebufn_1
CI_CORNERS := GtKttTtVt GtKssThVl GtKhlTtVl GtKlhTtVl

# The kit's cells, characterised as the own ones to compare with the kit's tables
KIT_CELLS := $(addprefix sky130_fd_sc_hd__,inv_1 inv_2 inv_4 nand2_1 nor2_1 ebufn_1)
KIT_CORNER := GtKttTtVt
KIT_REFERENCE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_LIBERTY := $(KIT_REFERENCE)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SCHEMATIC := $(KIT_REFERENCE)/spice/sky130_fd_sc_hd.spice

EXTRACTED := $(CELLS:%=build/extracted/%.spice)
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
CHAR_SOURCES := char/weft.tcl char/grids.tcl corners/corners.spi templates/bench.sp \
	$(addprefix tcl/weft/,char.tcl measure.tcl ngspice.tcl interp.tcl lib.tcl corners.tcl)
LIB_SOURCES := tcl/weft/liberty.tcl $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef)
LIBS := $(foreach corner,$(CI_CORNERS),build/liberty/$(corner)/weft__$(corner).lib)
KIT_LIB := build/liberty/kit/$(KIT_CORNER)/kit__$(KIT_CORNER).lib
SAMPLES := build/samples/weft__GtKttTtVt.lib build/samples/weft_ccs__GtKttTtVt.lib

.PHONY: all lib libs kit kit-reference samples extract glue nets nets-all spef views corners verilog unit test clean relib respef \
	release release-libs release-part mc mc-off report

# Remove a target whose recipe fails, so a half-written Liberty or cache is
# never taken as up to date
.DELETE_ON_ERROR:

all: libs

# Typical library
lib: build/liberty/GtKttTtVt/weft__GtKttTtVt.lib

# Libraries of the CI corners, side by side under make -j
libs: $(LIBS)

# The kit cells' library, from a cache of its own
kit: $(KIT_LIB)

# The kit cells against the kit's own tables, from the last run of
# signoff/kit.toml; REPORT=reports/kit_reference.md rewrites the committed one
REPORT ?= build/reports/kit_reference.md
kit-reference: $(KIT_LIB)
	bin/weft reference $(KIT_CORNER) -kit $(KIT_LIBERTY) -schematic $(KIT_SCHEMATIC) -o $(REPORT)

# Committed samples, rebuilt for the comparison with liberty/: the NLDM
# view of the typical corner and the CCS view of weft_inv_1 alone
samples: $(SAMPLES)

build/samples/weft__GtKttTtVt.lib: build/liberty/GtKttTtVt/weft__GtKttTtVt.lib
	bin/weft lib GtKttTtVt -o $@

build/samples/weft_ccs__GtKttTtVt.lib: build/liberty/GtKttTtVt/weft__GtKttTtVt.lib
	bin/weft lib GtKttTtVt -ccs -cells weft_inv_1 -o $@

# Mismatch samples: seeds 1 to 50 at GtKttmmTtVt, each one ngspice process
# in a run folder of its own, side by side under make -j. mc-off runs the
# same seeds on weft_inv_1 with MC_MM_SWITCH=0, whose samples must all be
# equal.
MC_CORNER := GtKttmmTtVt
MC_SEEDS := $(shell seq 1 50)
MC_SOURCES := $(CHAR_SOURCES) tcl/weft/mc.tcl
mc: $(MC_SEEDS:%=build/mc/$(MC_CORNER)/seed_%/sample.dict)
	bin/weft mc-set $(MC_CORNER)

mc-off: $(MC_SEEDS:%=build/mc_off/$(MC_CORNER)/seed_%/sample.dict)
	bin/weft mc-set $(MC_CORNER) -cells weft_inv_1 -folder build/mc_off/$(MC_CORNER)

build/mc/$(MC_CORNER)/seed_%/sample.dict: $(EXTRACTED) $(MC_SOURCES)
	$(LAUNCH) bin/weft mc $(MC_CORNER) -seed $*

build/mc_off/$(MC_CORNER)/seed_%/sample.dict: build/extracted/weft_inv_1.spice $(MC_SOURCES)
	$(LAUNCH) bin/weft mc $(MC_CORNER) -seed $* -switch 0 -cells weft_inv_1 -folder build/mc_off/$(MC_CORNER)

# Summary and corner pages of the CI corners, from the caches, the
# mismatch samples and the last run of signoff/weft_models.toml
report:
	bin/weft report -o $(SUMMARY_FOLDER)

# Extracted cells, as the sign-off simulates them
extract: $(EXTRACTED) $(KIT_EXTRACTED)

# One signoff call for every cell of a configuration, because its runs
# share a build folder
$(EXTRACTED) &: $(foreach cell,$(CELLS),cells/$(cell)/$(cell).mag cells/$(cell)/$(cell).spice) signoff/weft.toml
	signoff extract signoff/weft.toml $(CELLS)

# The glue block: placed and routed by OpenROAD, then written as GDS by
# Magic from the DEF and the cells' layouts. Magic can end a failed script
# with exit 0, so the GDS is removed first and must exist after.
GLUE_ROUTED := build/glue/routed.odb build/glue/routed.def build/glue/routed.v build/glue/lengths.txt
glue: build/glue/glue.gds

$(GLUE_ROUTED) &: nets/glue.v nets/place_route.tcl $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef)
	$(LAUNCH) openroad -exit nets/place_route.tcl

build/glue/glue.gds: build/glue/routed.def nets/def2gds.tcl $(foreach cell,$(CELLS),cells/$(cell)/$(cell).mag)
	rm -f $@
	$(LAUNCH) magic -dnull -noconsole -rcfile $(MAGIC_RC) nets/def2gds.tcl < /dev/null
	test -s $@

# Wire networks of the glue block, one Magic run folder for each RC variant
# that a corner names, side by side under make -j. CI extracts the variants
# of its corners.
VARIANTS := typical hrhc lrlc hrlc lrhc
CI_VARIANTS := typical hrhc hrlc lrhc
GLUE_NETS := sense_long sense_tree bus_enable bus logic_short \
	sense_out bus_out bus_copy drive_1 drive_2 drive_3 drive_4 drive_5 drive_6 drive_7 logic_out
GLUE_LEFS := $(KIT_REFERENCE)/techlef/sky130_fd_sc_hd__nom.tlef $(KIT_REFERENCE)/lef/sky130_fd_sc_hd.lef \
	$(sort $(wildcard cells/*/*.lef))
nets: $(CI_VARIANTS:%=build/nets/%/glue.res.ext)
	bin/weft nets $(CI_CORNERS)

nets-all: $(VARIANTS:%=build/nets/%/glue.res.ext)

build/nets/%/glue.res.ext: build/glue/routed.def nets/extract.tcl tcl/weft/net.tcl $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef)
	rm -rf build/nets/$*
	mkdir -p build/nets/$*
	$(LAUNCH) magic -dnull -noconsole -rcfile $(MAGIC_RC) nets/extract.tcl input=build/glue/routed.def top=glue \
		variant=$* folder=build/nets/$* "lefs=$(GLUE_LEFS)" "nets=$(GLUE_NETS)" < /dev/null > build/nets/$*/extract.log 2>&1 \
		|| { tail -20 build/nets/$*/extract.log; exit 1; }
	test -s $@

# SPEF of the glue block at each CI corner: the detailed nets, and the
# reduced ones for each edge at the load pins. They hang on the networks
# and the corner, and the reduced ones on the measurement cache that gives
# the receivers, so a change to the Liberty writer remakes none of them.
SPEF_SOURCES := tcl/weft/net.tcl tcl/weft/reduce.tcl tcl/weft/spef.tcl corners/names.tcl
spef: $(foreach corner,$(CI_CORNERS),build/spef/$(corner)/glue.spef build/spef/$(corner)/glue_rise.spef)

build/spef_rules.mk: char/weft.tcl char/grids.tcl corners/names.tcl bin/weft $(EXTRACTED)
	mkdir -p build
	bin/weft spef-rules $(CI_CORNERS) > $@.part
	mv $@.part $@

# The kit's layouts, extracted with their capacitances
$(KIT_EXTRACTED) &: signoff/kit.toml signoff/kit.limits.toml
	signoff extract signoff/kit.toml $(KIT_CELLS)

# The CI corners' Liberty written again from their caches as they stand,
# and the SPEF of the named corners from their extractions, with no rule
# of the corners read. A planted fault's build patches a writer or the
# corner names and must remake these files alone, where the rules would
# hold the names to the locked corners and stop.
relib:
	for corner in $(CI_CORNERS); do bin/weft lib $$corner -ccs || exit 1; done

SPEF_CORNERS ?= $(CI_CORNERS)
respef:
	for corner in $(SPEF_CORNERS); do bin/weft spef $$corner -detailed && bin/weft spef $$corner -reduced || exit 1; done

# Layout and LEF from each cell's Magic script, on request only, for the
# same reason as the corners
views:
	for cell in $(CELLS); do \
		magic -dnull -noconsole -rcfile $(MAGIC_RC) cells/$$cell/$$cell.tcl || exit 1; \
	done

# Model sections of the corner names, rewritten on request only, because a
# fresh checkout gives no order of file times. A unit test holds the
# committed file equal to a fresh generation.
corners:
	tclsh corners/generate.tcl

# Verilog models with the typical delays, rewritten on request only, since
# they are committed. CI holds each specify delay within 1 ps of its table.
verilog: build/liberty/GtKttTtVt/weft__GtKttTtVt.lib
	bin/weft verilog GtKttTtVt

# Rules for measuring and writing each corner of the specification, one
# cache for corners that share devices, and the list of those corners as
# ALL_CORNERS. The corners are read from the locked limits file and held
# to corners/names.tcl, so a wrong names file stops every target here.
build/rules.mk: char/weft.tcl char/grids.tcl corners/names.tcl signoff/weft_all.limits.toml bin/weft $(EXTRACTED)
	mkdir -p build
	corners=$$(bin/weft corners signoff/weft_all.limits.toml) && \
	{ echo "ALL_CORNERS := $$corners"; bin/weft rules $$corners; } > $@.part
	mv $@.part $@

build/kit_rules.mk: char/kit.tcl char/grids.tcl corners/names.tcl bin/weft $(KIT_EXTRACTED)
	mkdir -p build
	bin/weft rules $(KIT_CORNER) -library char/kit.tcl > $@.part
	mv $@.part $@

ifeq ($(filter clean unit test views corners glue nets nets-all relib respef,$(MAKECMDGOALS)),)
include build/rules.mk build/kit_rules.mk build/spef_rules.mk
endif

unit:
	tclsh tests/unit/all.tcl

test:
	tests/flow.sh

clean:
	rm -rf build

# The release: every corner of the specification. signoff/weft.toml runs
# first, for the nets bench at the CI corners, which the report reads. Each distinct device
# corner is one cache target, so make -jN runs N ngspice processes side by
# side, one run folder each, and a stopped run goes on where it stopped.
# The 108 libraries are written from the caches, both release
# configurations are run whole, and the three-state replays, which stand in
# for the arcs check on the buffer, run on every library.
# CORNERS_REPORT=reports/corners.md rewrites the committed report from the
# two report.json files. On a cluster, give the launcher as LAUNCH
# (LAUNCH="srun -n1"); it prefixes each cache's run.
# These rules follow the include, which gives ALL_CORNERS.
CORNERS_REPORT ?= build/reports/corners.md
SUMMARY_FOLDER ?= build/reports
RELEASE_LIBS = $(foreach corner,$(ALL_CORNERS),build/liberty/$(corner)/weft__$(corner).lib)

release-libs: $(RELEASE_LIBS)

release: release-libs libs kit samples glue mc spef $(EXTRACTED)
	status=0; \
	for config in weft weft_all weft_models_all; do \
		signoff run signoff/$$config.toml > build/signoff_$$config.log 2>&1 || status=1; \
		echo "signoff/$$config.toml: $$(tail -1 build/signoff_$$config.log)"; \
	done; \
	for kind in output disable; do \
		tclsh tests/replay.tcl $$kind $(RELEASE_LIBS) > build/replay_$$kind.log 2>&1 || status=1; \
		echo "tests/replay.tcl $$kind: $$(tail -1 build/replay_$$kind.log)"; \
	done; \
	bin/weft corners-report build/signoff/weft_all/report.json build/signoff/weft_models_all/report.json \
		-o $(CORNERS_REPORT) || status=1; \
	bin/weft report -limits signoff/weft_all.limits.toml -models build/signoff/weft_models_all/report.json \
		-o $(SUMMARY_FOLDER) || status=1; \
	exit $$status

# A release over part of the corners, for a run that stops short of all 108:
# RELEASE_CORNERS="GtKttTtVt GtKssThVl ..." writes those corners' libraries
# and signs them off, with each release configuration copied by
# bin/weft release-part into build/release/ as weft_all_part and
# weft_models_all_part, over those corners of its locked list. The lock
# check fails a configuration of the release's own name that leaves
# corners out, so a part is never signed off as the release. The corners
# report then holds their rows alone.
RELEASE_CORNERS ?=
release-part: $(foreach corner,$(RELEASE_CORNERS),build/liberty/$(corner)/weft__$(corner).lib) libs kit samples glue mc spef $(EXTRACTED)
	test -n "$(RELEASE_CORNERS)"
	status=0; \
	signoff run signoff/weft.toml > build/signoff_weft.log 2>&1 || status=1; \
	echo "signoff/weft.toml: $$(tail -1 build/signoff_weft.log)"; \
	for config in weft_all weft_models_all; do \
		bin/weft release-part $$config $(RELEASE_CORNERS) || exit 1; \
		signoff run build/release/$${config}_part.toml > build/signoff_$${config}_part.log 2>&1 || status=1; \
		echo "build/release/$${config}_part.toml: $$(tail -1 build/signoff_$${config}_part.log)"; \
	done; \
	for kind in output disable; do \
		tclsh tests/replay.tcl $$kind $(foreach corner,$(RELEASE_CORNERS),build/liberty/$(corner)/weft__$(corner).lib) \
			> build/replay_$$kind.log 2>&1 || status=1; \
		echo "tests/replay.tcl $$kind: $$(tail -1 build/replay_$$kind.log)"; \
	done; \
	bin/weft corners-report build/signoff/weft_all_part/report.json build/signoff/weft_models_all_part/report.json \
		-limits build/release/weft_all_part.limits.toml -o $(CORNERS_REPORT) || status=1; \
	bin/weft report -limits build/release/weft_all_part.limits.toml -models build/signoff/weft_models_all_part/report.json \
		-o $(SUMMARY_FOLDER) || status=1; \
	exit $$status
