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
CHECK_tail_mirror = -centroid "G:1 DA:20" -order "R:G A:DA" -dummies -ring p
CHECK_mirror_p1 = -centroid "G:2 DA:4 DB:4" -order "R:G A:DA B:DB" -dummies -ring n
CHECK_rin    = -centroid "A1 B1" -order "A:A1 B:B1" -dummies -ring p
CHECK_cint   = -centroid "TA TB" -centroid "BA BB" -order "A:TA B:TB" -dummies -ring p
CHECK_reset_switch = -dummies -ring p -ring n
CHECKED_CELLS = pair pair_p1 ring_p ring_n tail_mirror mirror_p1 rin cint reset_switch

.PHONY: all layout check-layout signoff test clean gmid-check
.SECONDARY:

all: layout check-layout signoff

layout: build/layout/.done

build/layout/.done: $(PRIMITIVE_SOURCES)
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

test:
	tclsh tests/all.tcl

# Table look-ups against a direct operating point of every sized device
gmid-check:
	tclsh gmid/check.tcl -devices build/sizing/devices.tcl -tables build/gmid

clean:
	rm -rf build
