# Every view of the 28 GHz LNA, built from the design records by dependency

AMIRES := tclsh bin/amires
DESIGN := designs/lna28.tcl
RECORD := designs/lna28.sized.tcl
PACKAGE := $(wildcard lib/amires/*.tcl lib/amires/size/*.tcl)
DRAWING := layout/magic_setup.tcl layout/transformer.tcl layout/tank.tcl layout/bank.tcl layout/build.tcl layout/gds_marks.py \
	layout/measure.py

CELLS := xfmr1 xfmr2 tank1 ind3
BANKS := bank1p bank1s bank2p bank2s bank3
TRIM := build/trim_register/trim_register.so
VIEWS := $(foreach cell,$(CELLS),build/gds/$(cell).gds build/layout/$(cell).measure cells/$(cell).spice build/extracted/$(cell).spice) \
	$(foreach bank,$(BANKS),build/gds/$(bank).gds cells/$(bank).spice) cells/lna.spice

.PHONY: all views size test prove check-loads signoff study clean

all: views

views: $(VIEWS) $(TRIM)

build/gds/%.gds build/layout/%.measure: $(RECORD) $(PACKAGE) $(DRAWING)
	$(AMIRES) layout $*

cells/%.spice: build/layout/%.measure $(RECORD) $(PACKAGE)
	$(AMIRES) netlist $*

# The trim banks: no coil to measure, and no own extraction, because the
# sign-off's extraction serves them
$(BANKS:%=build/gds/%.gds): build/gds/%.gds: $(RECORD) $(PACKAGE) $(DRAWING)
	$(AMIRES) layout $* $(RECORD)

$(BANKS:%=cells/%.spice): cells/%.spice: $(RECORD) $(PACKAGE)
	$(AMIRES) netlist $* $(RECORD)

# The LNA's schematic: its loads are cells of their own, so it needs only the record
cells/lna.spice: $(RECORD) $(PACKAGE)
	$(AMIRES) netlist lna

# The trim register as a d_cosim model. vlnggen writes the library into
# the folder it starts in and quits with status 0 when Verilator or the
# compiler fails, which the recipe catches by checking for a new library.
$(TRIM): rtl/trim_register.v
	rm -rf $(@D)
	mkdir -p $(@D)/tmp
	cd $(@D) && TMPDIR=$(CURDIR)/$(@D)/tmp ngspice vlnggen $(CURDIR)/$< < /dev/null > vlnggen.log 2>&1; \
		test -f $(CURDIR)/$@ || { cat $(CURDIR)/$(@D)/vlnggen.log; exit 1; }

build/extracted/%.spice: build/gds/%.gds cells/%.spice layout/magic_setup.tcl layout/extract.tcl $(PACKAGE)
	$(AMIRES) extract $*

test: views
	$(AMIRES) prove
	$(AMIRES) check-loads
	tclsh tests/all.tcl

# The sized record and its report. Not a dependency of the views, because
# the sizing runs ngspice, the engine's search and the passes in the
# circuit for about ten minutes; CI checks that the committed record is
# what it writes.
size:
	$(AMIRES) size --record $(DESIGN) --out $(RECORD) --report reports/sizing.md

# Each load's f0 and Q in the LNA against the sized record
check-loads: $(RECORD)
	$(AMIRES) check-loads

# The Release 1 proof, with its report
prove:
	$(AMIRES) prove --report reports/release1.md

signoff: views
	signoff run signoff/lna.toml

# Studies outside CI, each writing a report that names its run
STUDY := benches/study.tcl benches/tank.sp $(VIEWS)

study: reports/tank1_q2.md reports/tank1_own_loss.md reports/search.md \
	reports/search_benchmark.md reports/supply_kick.md reports/primary_inside_lna.md \
	reports/q1.md reports/ip1db_attempts.md reports/base_source.md reports/comp_stages.md \
	reports/bias_mismatch.md reports/bias_nmos.md reports/bank_range.md reports/xi.md \
	reports/review_draw.md reports/band_edges.md

reports/tank1_q2.md: benches/tank_q2.tcl $(STUDY)
	tclsh benches/tank_q2.tcl

reports/tank1_own_loss.md: benches/tank_own_loss.tcl $(STUDY)
	tclsh benches/tank_own_loss.tcl

# Three attempts, each sizing the LNA in a copy for about ten minutes of one core, run at once
reports/primary_inside_lna.md: benches/primary_inside_lna.tcl designs/lna28.tcl models/inductors.lib $(STUDY)
	tclsh benches/primary_inside_lna.tcl

reports/q1.md: benches/q1_study.tcl $(STUDY)
	tclsh benches/q1_study.tcl

# Four attempts, each sizing the LNA in a copy for about ten minutes of one core, run at once
reports/ip1db_attempts.md: benches/ip1db_attempts.tcl benches/ip1db_report.tcl designs/lna28.tcl $(STUDY)
	tclsh benches/ip1db_attempts.tcl

reports/base_source.md: benches/base_source.tcl $(STUDY)
	tclsh benches/base_source.tcl

reports/comp_stages.md: benches/comp_stages.tcl $(STUDY)
	tclsh benches/comp_stages.tcl

# About 4,100 dc runs of half a second each, on the head and on the netlist before the units
reports/bias_mismatch.md: benches/bias_mismatch.tcl lib/amires/mismatch.tcl benches/supply.inc $(STUDY)
	tclsh benches/bias_mismatch.tcl --jobs 2 --before d77979c

# Three NMOS-mirror biases in place of the PMOS legs of 57b41c6, and those legs, each tuned and run in a
# copy of that commit, about five minutes
reports/bias_nmos.md: benches/bias_nmos.tcl $(STUDY)
	tclsh benches/bias_nmos.tcl --base 57b41c6

reports/search.md: benches/search_report.tcl benches/study.tcl $(PACKAGE)
	tclsh benches/search_report.tcl

reports/supply_kick.md: benches/supply_kick.tcl benches/startup.sp benches/supply.inc $(STUDY)
	tclsh benches/supply_kick.tcl

reports/search_benchmark.md: benches/search_benchmark.tcl benches/study.tcl $(PACKAGE)
	tclsh benches/search_benchmark.tcl

reports/bank_range.md: benches/bank_range.tcl $(STUDY)
	tclsh benches/bank_range.tcl

# 5 sides in the circuit at three corners and over 20 mismatch samples
reports/xi.md: benches/xi_study.tcl $(STUDY)
	tclsh benches/xi_study.tcl

# The review's draw of 60 samples with seed 1221, through signoff sim
reports/review_draw.md: benches/review_draw.tcl $(STUDY)
	tclsh benches/review_draw.tcl

# Each stage current and load 1's and load 2's f0 moved alone, about 150 runs of a few seconds
reports/band_edges.md: benches/band_edges.tcl $(STUDY)
	tclsh benches/band_edges.tcl

clean:
	rm -rf build

