PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PRIMITIVE_SOURCES = $(wildcard layout/primitives/*.tcl)
CONFIGS = primitives ota integrator

# Own layout checks of each cell
CHECK_pair   = -centroid "DA@GA DB@GB" -dummies -ring p
CHECK_pair_p1 = -centroid "DA@GA DB@GB" -dummies -ring n
CHECK_ring_p = -ring p
CHECK_ring_n = -ring n
CHECK_tail_mirror = -centroid "G:1@G DA:22@G" -order "R:G A:DA" -dummies -ring p
CHECK_mirror_p1 = -centroid "G:2@G DA:4@G DB:4@G" -order "R:G A:DA B:DB" -dummies -ring n
CHECK_rin    = -centroid "A1 B1" -order "A:A1 B:B1" -dummies -ring p
CHECK_cint   = -centroid "TA TB" -centroid "BA BB" -order "A:TA B:TB" -dummies -ring p
CHECK_reset_switch = -dummies -ring p -ring n
CHECK_pair_n1 = -centroid "DA@GA DB@GB" -dummies -ring p
CHECKED_CELLS = pair pair_p1 pair_n1 ring_p ring_n tail_mirror mirror_p1 rin cint reset_switch

# Op-amp cells. Odd unit counts and single units have no common centroid,
# so those cells are held to their units, gates, dummies and ring.
CHECK_ota_m2 = -centroid "DA@G DB@G" -dummies -ring p
CHECK_ota_m3 = -centroid "G:1@G DA:5@G DB:5@G" -order "R:G A:DA B:DB" -dummies -ring n
CHECK_ota_m4 = -centroid "DA@GA DB@GB" -dummies -ring n
CHECK_ota_m5 = -units "DA@GA DB@GB" -dummies -ring p
CHECK_ota_m5c = -units "DA@G DB@G" -dummies -ring p
CHECK_ota_bias = -centroid "G:1@G DA:22@G DB:1@G DC:1@G DE:2@G DF:2@G DH:2@G" -order "R:G A:DA B:DB C:DC E:DE F:DF H:DH" -dummies -ring p
CHECK_ota_biasp = -centroid "G@G DA@G" -order "R:G A:DA" -dummies -ring n
CHECK_ota_mb2 = -ring p
CHECK_ota_mr4 = -units "DA@GA DB@GB" -dummies -ring n
CHECK_ota_mc = -units "DA@GA DB@GB" -dummies -ring p
CHECK_ota_mcl = -units "DA@GA DB@GB" -dummies -ring n
CHECK_ota_mo = -units "DA@GA DB@GB" -dummies -ring p
CHECK_ota_mop = -units "G@G DA@G" -order "R:G A:DA" -dummies -ring n
CHECK_ota_rb = -order "A:A1" -dummies -ring p
CHECK_ota_rf = -centroid "A1 B1" -order "A:A1 B:B1" -dummies -ring p
CHECK_ota_rs = -centroid "A1 B1" -order "A:A1 B:B1" -dummies -ring p
CHECK_ota_cc = -order "A:TA B:TB" -dummies -ring p
CHECK_ota_cf = -centroid "TA TB" -centroid "BA BB" -order "A:TA B:TB" -dummies -ring p
CHECK_ota_cs = -centroid "TA TB" -centroid "BA BB" -order "A:TA B:TB" -dummies -ring p
CHECK_ota_cp = -centroid "TA TB" -centroid "BA BB" -order "A:TA B:TB" -dummies -ring p
OTA_CELLS = ota_m2 ota_m3 ota_m4 ota_m5 ota_m5c ota_bias ota_biasp ota_mb2 ota_mr4 ota_mc ota_mcl \
    ota_mo ota_mop ota_rb ota_rf ota_rs ota_cc ota_cf ota_cs ota_cp
CHECKED_CELLS += $(OTA_CELLS)

.PHONY: all layout check-layout signoff test clean gmid gmid-slice gmid-check sizing sizes ota-netlist integrator-netlist corners fault-predictions cmfb trnoise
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

signoff: layout ota-netlist integrator-netlist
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
	$(MAKE) sizes
	$(MAKE) gmid-check

# Sizes and report alone. The width-fault builds use it, because their
# patches change the sizes and not the tables or the devices' models.
sizes: gmid
	tclsh sizing/ota.tcl

test:
	tclsh tests/all.tcl

# Table look-ups against a direct operating point of every sized device
gmid-check: gmid
	tclsh gmid/check.tcl -devices build/sizing/devices.tcl -tables build/gmid

clean:
	rm -rf build

# SCHEMATICS

# xschem netlist of a schematic with the kit's xschemrc and our symbols, then
# the subcircuit of every primitive it uses. Dummies with every terminal on
# one net are left out of those, which saves a quarter of each simulation and
# changes no figure. The integrator takes ota and integrator_network from
# their schematics beside it.
ota-netlist: build/xschem/ota.spice
integrator-netlist: build/xschem/integrator.spice build/xschem/integrator_network.spice

build/xschem/integrator.spice: xschem/ota.sch xschem/integrator_network.sch $(wildcard xschem/*.sym)

build/xschem/%.spice: xschem/%.sch xschem/drop_dummies.tcl build/layout/.done
	rm -rf build/xschem/work_$*
	mkdir -p build/xschem/work_$*/home/.xschem
	{ echo 'source $$env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc'; \
	  echo 'append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem:$(CURDIR)/build/layout'; \
	  echo 'set top_is_subckt 1'; } > build/xschem/work_$*/xschemrc
	cd build/xschem/work_$* && HOME=$(CURDIR)/build/xschem/work_$*/home PDK=ihp-sg13g2 \
	    xschem -n -s -q -x -o $(CURDIR)/build/xschem/work_$* -N $*_xschem.spice $(CURDIR)/xschem/$*.sch \
	    > xschem.log 2>&1 || { cat xschem.log; exit 1; }
	grep -q '^\.subckt $* ' build/xschem/work_$*/$*_xschem.spice \
	    || { echo "xschem wrote no subcircuit $*"; exit 1; }
	{ echo '* written by make from xschem/$*.sch and the primitive subcircuits'; \
	  grep -v '^\.end$$' build/xschem/work_$*/$*_xschem.spice; \
	  defined=$$(awk '/^\.subckt/ {print $$2}' build/xschem/work_$*/$*_xschem.spice); \
	  for cell in $$(awk '/^x/ {print $$NF}' build/xschem/work_$*/$*_xschem.spice | sort -u); do \
	      case " $$(echo $$defined) " in *" $$cell "*) continue;; esac; \
	      tclsh xschem/drop_dummies.tcl < build/layout/$$cell.spice || exit 1; \
	  done; } > build/xschem/$*.part
	mv build/xschem/$*.part $@

# OWN CORNER CHECK

# Runs at a time for the corner check and the fault predictions
JOBS ?= 2

# Benches at every corner of the limits file without mismatch, judged by
# their rows and compared with the sizing report at tt and ff_fastrc
corners: build/sizing/report.txt build/xschem/ota.spice build/xschem/integrator_network.spice
	tclsh checks/corners.tcl corners -jobs $(JOBS)

build/sizing/report.txt:
	$(MAKE) sizing

# Each width fault rebuilt in a patched copy under build/faults, its bench at
# tt against that copy's sizing prediction. The check ends 3 when every
# comparison ran and one misses, which only prints here; it ends 1 when a
# copy, build or bench cannot finish, and that fails the target.
fault-predictions: gmid
	@tclsh checks/corners.tcl faults -jobs $(JOBS); status=$$?; \
	    if [ $$status -eq 3 ]; then echo "fault-predictions: misses printed, not failing"; fi; \
	    [ $$status -eq 0 ] || [ $$status -eq 3 ]

# TRANSIENT NOISE ON REQUEST

# The trnoise bench on the integrator schematic at tt. It takes about 15
# processor-minutes, which CI does not spend.
KIT_MODELS = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
trnoise: build/xschem/integrator.spice
	rm -rf build/trnoise
	mkdir -p build/trnoise
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/trnoise/
	{ head -n 1 benches/trnoise.sp; \
	  echo '.lib $(KIT_MODELS)/cornerMOSlv.lib mos_tt'; \
	  echo '.lib $(KIT_MODELS)/cornerRES.lib res_typ'; \
	  echo '.lib $(KIT_MODELS)/cornerCAP.lib cap_typ'; \
	  echo '.param vdd=1.2'; echo '.temp 27'; \
	  echo '.include $(CURDIR)/build/xschem/integrator.spice'; \
	  tail -n +2 benches/trnoise.sp; } > build/trnoise/deck.sp
	cd build/trnoise && PDK=ihp-sg13g2 ngspice -b deck.sp > run.txt 2>&1 \
	    || { tail -n 20 run.txt; exit 1; }
	grep -E '^(samples|eq12_ratio|eq12_low|eq12_high) = ' build/trnoise/run.txt

# OWN CMFB CHECK

# Both CMFB control lines cut by probe in a copy of the netlist, the margin of
# each in the integrate configuration at every corner against 50 deg. One cut
# does not open the loop in reset, which the cmstep bench judges.
cmfb: build/xschem/ota.spice build/xschem/integrator_network.spice
	tclsh checks/cmfb.tcl -jobs $(JOBS)
