PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PRIMITIVE_SOURCES = $(wildcard layout/primitives/*.tcl)
CONFIGS = primitives

# Own layout checks of each cell
CHECK_pair   = -centroid "DA DB" -dummies -ring p
CHECK_pair_p1 = -centroid "DA DB" -dummies -ring n
CHECK_ring_p = -ring p
CHECK_ring_n = -ring n
CHECK_tail_mirror = -centroid "G:1 DA:22" -order "R:G A:DA" -dummies -ring p
CHECK_mirror_p1 = -centroid "G:2 DA:4 DB:4" -order "R:G A:DA B:DB" -dummies -ring n
CHECK_rin    = -centroid "A1 B1" -order "A:A1 B:B1" -dummies -ring p
CHECK_cint   = -centroid "TA TB" -centroid "BA BB" -order "A:TA B:TB" -dummies -ring p
CHECK_reset_switch = -dummies -ring p -ring n
CHECKED_CELLS = pair pair_p1 ring_p ring_n tail_mirror mirror_p1 rin cint reset_switch

.PHONY: all layout check-layout signoff test clean gmid gmid-slice gmid-check sizing
.SECONDARY:

# Sizes first, because the layout is drawn from them
all:
	$(MAKE) sizing
	$(MAKE) check-layout
	$(MAKE) signoff

layout: build/layout/.done

build/layout/.done: $(PRIMITIVE_SOURCES) sizing/sizes.tcl
	@mkdir -p build
	rm -rf build/layout
	mkdir -p build/layout
	$(MAGIC) layout/primitives/build.tcl > build/layout/build.log 2>&1 || { cat build/layout/build.log; exit 1; }
	touch $@

check-layout: $(addprefix check-,$(CHECKED_CELLS))

check-%: build/check/%/flat.done
	tclsh checks/layout.tcl -mag build/check/$*/$*_flat.mag -ext build/check/$*/$*_flat.ext $(CHECK_$*)

build/check/%/flat.done: build/layout/.done layout/flatten.tcl
	CELL=$* $(MAGIC) layout/flatten.tcl > build/layout/flatten_$*.log 2>&1 \
	    || { cat build/layout/flatten_$*.log; exit 1; }
	touch $@

signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run signoff/$$config.toml || status=1; \
	done; \
	exit $$status

# GM/ID TABLES

# One ngspice job a device, corner and length, joined into one table a device and corner
GMID_DEVICES = sg13_lv_nmos sg13_lv_pmos
GMID_CORNERS = tt ss ff sf fs
GMID_LENGTHS := $(shell tclsh gmid/sweep.tcl lengths)
GMID_SOURCES = gmid/sweep.tcl gmid/sweep.sp
GMID_TABLES = $(foreach d,$(GMID_DEVICES),$(foreach c,$(GMID_CORNERS),build/gmid/$(d)_$(c).tbl))

gmid: $(GMID_TABLES)

build/gmid/run/%/sweep.txt: $(GMID_SOURCES)
	@mkdir -p build/gmid/run
	tclsh gmid/sweep.tcl job $(subst /, ,$*) build/gmid/run

define GMID_TABLE
build/gmid/$(1)_$(2).tbl: $(foreach l,$(GMID_LENGTHS),build/gmid/run/$(1)/$(2)/$(l)/sweep.txt)
	tclsh gmid/sweep.tcl join $(1) $(2) build/gmid/run $$@
endef
$(foreach d,$(GMID_DEVICES),$(foreach c,$(GMID_CORNERS),$(eval $(call GMID_TABLE,$(d),$(c)))))

# Test slices, 5 um and 20 um fingers
GMID_SLICE = -l '0.5 1' -vsb '0 0.2' -vds '0.1 0.4 0.05' -vgs '0.3 0.8 0.01'

gmid-slice: $(GMID_SOURCES)
	tclsh gmid/sweep.tcl table sg13_lv_nmos tt tests/cases/gmid/sg13_lv_nmos_tt.tbl $(GMID_SLICE)
	tclsh gmid/sweep.tcl table sg13_lv_nmos tt tests/cases/gmid/w20/sg13_lv_nmos_tt.tbl -w 20 $(GMID_SLICE)

# SIZING

# Tables, then the sizes and their report, then the table check on the sized devices
sizing: gmid
	tclsh sizing/ota.tcl
	$(MAKE) gmid-check

test:
	tclsh tests/all.tcl

# Table look-ups against a direct operating point of every sized device
gmid-check: gmid
	tclsh gmid/check.tcl -devices build/sizing/devices.tcl -tables build/gmid

clean:
	rm -rf build
