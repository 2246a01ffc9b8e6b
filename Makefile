# tauvane: views, checks and tests

TCLSH   ?= tclsh
CONFIG  := signoff/bpf3.toml
# The filter holds the primitives' cells and checks them against its
# sizing, so they are drawn first, and the checks of the primitives need
# only them
FILTERS    := designs/filter.tcl
PRIMITIVES := $(filter-out $(FILTERS),$(sort $(wildcard designs/*.tcl)))
DESIGNS    := $(PRIMITIVES) $(FILTERS)
SOURCES    := $(wildcard tauvane/*.tcl) $(DESIGNS)
DRAWN      := build/primitives.done
VIEWS      := build/views.done
BENCHES := $(patsubst benches/%.sch,build/benches/%.spice,$(wildcard benches/*.sch))

# Cells that hold the kit's inductor3, whose netlist is the project's own
# extraction, and the model that the kit lacks for that device
SPIRALS := lres lres_two lres_six lres_least
OWN     := $(SPIRALS:%=build/own/%.spice)
MODELS  := build/models/inductor3.spice

# K elements of the filter's spirals at the least pitch that keeps their
# stray coupling at 0.5 %, which the response bench includes
COUPLINGS := build/benches/couplings.spice

export TCLLIBPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python

# Pair cells by the matching their checks expect
CENTROID_PAIRS   := xcp pair_open pair_least pair_bare pair_long
INTERDIGIT_PAIRS := pair_interdigit
CROSS_PAIRS      := xcp pair_least pair_interdigit pair_bare pair_long

# Cells whose device groups must each be enclosed by a closed ptap ring
RING_PAIRS       := xcp pair_open pair_least pair_interdigit pair_bare pair_long
RING_MIRRORS     := qdac mirror_wide_ref mirror_narrow_ref mirror_least

# Mirror cells whose fingers on iref must each have a gate at the pitch on
# both sides in their diffusion
SURROUNDED_MIRRORS := $(RING_MIRRORS)

# A single A B B A block puts A at both ends of the row, beside the dummies,
# and misses the drain balance; doc/pair.md gives the figures
BALANCE_MISSES   := pair_least

# With two turns one half holds the only underpass, and even with its
# landings run to the end of the innermost flat the halves of lres_two
# differ by more than the 3 % at f0; doc/spiral.md gives the figures
CONDUCTOR_MISSES := lres_two

# At the TopMetal2 rule and its least diameter the leads' gap and the
# crossovers take a large share of the inner turns, and the Greenhouse sum
# is 11.8 % under the current sheet; doc/spiral.md gives the figures
INDUCTANCE_MISSES := lres_least

.PHONY: all views drc lvs pex unit checks check-centroid check-balance check-rings check-surroundings check-inductance check-conductor test clean mirror-table capbank-table spiral-sheet tables

all: views

# Runs the check named by the first argument with the command in the fourth
# on each cell of the second. A cell of the third is a listed miss: its
# failure is printed and passes, and its pass fails until it is taken off.
define each_cell
	@status=0; \
	for cell in $(2); do \
	    if $(4); then \
	        case " $(3) " in *" $$cell "*) \
	            echo "$(1): $$cell passes but is listed as a miss; take it off the list"; status=1;; \
	        esac; \
	    else \
	        case " $(3) " in \
	            *" $$cell "*) echo "listed miss: $(1) of $$cell";; \
	            *) status=1;; \
	        esac; \
	    fi; \
	done; \
	exit $$status
endef

views: $(VIEWS) $(BENCHES) $(MODELS) $(OWN) $(COUPLINGS)

$(DRAWN): $(SOURCES)
	@rm -f $@
	@for design in $(PRIMITIVES); do \
	    echo "tauvane: $$design"; \
	    $(TCLSH) $$design || exit 1; \
	done
	@touch $@

$(VIEWS): $(DRAWN)
	@rm -f $@
	@for design in $(FILTERS); do \
	    echo "tauvane: $$design"; \
	    $(TCLSH) $$design || exit 1; \
	done
	@touch $@

# Bench decks, netlisted by xschem from their testbench schematics with the
# built cells' symbols on the library path
build/benches/%.spice: benches/%.sch $(VIEWS)
	@mkdir -p $(HOME)/.xschem build/benches
	@rm -f $@
	PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/build/xschem xschem -n -s -q -x \
	    --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc -o build/benches $<
	@grep -q '^\.control' $@ || { echo "xschem wrote no bench deck $@"; rm -f $@; exit 1; }

$(COUPLINGS): $(DRAWN) benches/couplings.tcl checks/greenhouse.py
	@mkdir -p build/benches
	$(TCLSH) benches/couplings.tcl -write $@

build/models/inductor3.spice: tauvane/inductor.tcl
	@mkdir -p build/models
	echo 'package require tauvane; tauvane::inductor::write_spice $@' | $(TCLSH)

build/own/%.spice: $(DRAWN) extraction/spiral.py checks/conductor.py
	TCLSH=$(TCLSH) $(PYTHON_EXE) extraction/spiral.py build/gds/$*.gds --cell $* \
	    --schematic build/spice/$*.spice --out $@ --work build/own/$*

drc lvs pex:
	signoff run $(CONFIG) --only $@

unit: views
	$(TCLSH) tests/all.tcl

checks: check-centroid check-balance check-rings check-surroundings check-inductance check-conductor

check-centroid: $(DRAWN)
	@status=0; \
	for cell in $(CENTROID_PAIRS); do \
	    $(PYTHON_EXE) checks/centroid.py build/gds/$$cell.gds --cell $$cell --style centroid || status=1; \
	done; \
	for cell in $(INTERDIGIT_PAIRS); do \
	    $(PYTHON_EXE) checks/centroid.py build/gds/$$cell.gds --cell $$cell --style interdigit || status=1; \
	done; \
	exit $$status

check-balance: $(DRAWN)
	@rm -f $(CROSS_PAIRS:%=build/extracted/%.spice)
	signoff extract $(CONFIG) $(CROSS_PAIRS)
	$(call each_cell,balance,$(CROSS_PAIRS),$(BALANCE_MISSES),$(PYTHON_EXE) checks/balance.py build/extracted/$$cell.spice)

check-rings: $(DRAWN)
	@status=0; \
	for cell in $(RING_PAIRS); do \
	    $(PYTHON_EXE) checks/rings.py build/gds/$$cell.gds --cell $$cell --kind pair || status=1; \
	done; \
	for cell in $(RING_MIRRORS); do \
	    $(PYTHON_EXE) checks/rings.py build/gds/$$cell.gds --cell $$cell --kind mirror || status=1; \
	done; \
	exit $$status

# The conductor traced from LA through LC to LB, with the turns of the
# netlist and the halves' resistance within 3 % of each other at f0
check-conductor: $(DRAWN)
	$(call each_cell,conductor,$(SPIRALS),$(CONDUCTOR_MISSES),$(PYTHON_EXE) checks/conductor.py build/gds/$$cell.gds --cell $$cell --most-imbalance 3 --expect-turns $$(sed -n 's/.* nr_r=\([0-9]*\).*/\1/p' build/spice/$$cell.spice))

check-surroundings: $(DRAWN)
	@status=0; \
	for cell in $(SURROUNDED_MIRRORS); do \
	    $(PYTHON_EXE) checks/surroundings.py build/gds/$$cell.gds --cell $$cell || status=1; \
	done; \
	exit $$status

check-inductance: $(DRAWN)
	$(call each_cell,inductance,$(SPIRALS),$(INDUCTANCE_MISSES),$(TCLSH) checks/inductance.tcl build $$cell)

mirror-table: $(VIEWS) $(BENCHES)
	$(TCLSH) benches/mirror_table.tcl

capbank-table: $(VIEWS) $(BENCHES)
	$(TCLSH) benches/capbank_table.tcl

spiral-sheet: views
	$(PYTHON_EXE) benches/spiral_sheet.py

# The sizing's ideal inverter-coupled filter against the LC ladder peer
.PHONY: ladder-peer
ladder-peer:
	$(TCLSH) benches/ladder_peer.tcl build/ladder

# The spirals' pitch, and their stray couplings as K elements of the
# response bench at both signs
.PHONY: couplings
couplings: views
	$(TCLSH) benches/couplings.tcl -write build/couplings/plus.spice
	$(TCLSH) benches/couplings.tcl -sign minus -write build/couplings/minus.spice

# The sizing's ideal inverter-coupled filter with the spirals' stray
# couplings, then the filter's schematic with them at both signs
.PHONY: stray-coupling
stray-coupling: views couplings
	$(TCLSH) studies/stray_coupling/stray_coupling.tcl
	$(TCLSH) studies/stray_coupling/schematic.tcl

# The sizing again with one value changed at a time, for the levers on
# the supply current
.PHONY: supply-levers
supply-levers:
	$(TCLSH) studies/supply_current/levers.tcl

# The filter's schematic at the sizing's codes at tt and 27 C against the
# sizing's ideal filter
.PHONY: second-response
second-response: views
	$(TCLSH) benches/second_response.tcl

# Seconds of one response run on one core at ss and 80 C, whose budget is
# 40 s; signoff writes the deck and ngspice runs it again alone. LEAD gives
# another lead than the bench's, as in make benchmark LEAD=0.07e-9. The
# rerun alone decides, so a row that signoff sim finds unmet stops nothing.
LEAD :=
.PHONY: benchmark
benchmark: views
	@rm -rf build/benchmark
	@signoff sim $(CONFIG) response --corner ss --at temp=80 $(if $(LEAD),--at lead=$(LEAD)) --samples 0 \
	    --out build/benchmark > build/benchmark.log || true
	@deck=$$(ls -d build/benchmark/spec/response/ss*temp_80.0 2>/dev/null | head -1); \
	test -f "$$deck/run.sp" || { echo "benchmark: signoff wrote no deck under build/benchmark"; exit 1; }; \
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$deck; \
	cd $$deck && start=$$(date +%s.%N) && ngspice -b run.sp > rerun.log 2>&1 && end=$$(date +%s.%N) \
	    && grep -q '^f0_mhz = ' rerun.log \
	    && echo "response run at ss and 80 C on one core: $$(awk "BEGIN {printf \"%.2f\", $$end - $$start}") s (budget 40 s)" \
	    || { echo "benchmark: the response run failed, see $$deck/rerun.log"; exit 1; }

# The filter's schematic drawn as doc/filt_schematic.svg
.PHONY: filter-picture
filter-picture: views
	@printf 'source %s\nappend XSCHEM_LIBRARY_PATH :%s\nset dark_colorscheme 0\n' \
	    $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc $(CURDIR)/build/xschem > build/picture.rc
	xschem -x -q --rcfile build/picture.rc --svg --plotfile build/filt_schematic.svg build/xschem/filt.sch
	@sed '1a <!-- Generated by make filter-picture from build/xschem/filt.sch, which tauvane::bpf3 writes; do not edit it. -->' \
	    build/filt_schematic.svg > doc/filt_schematic.svg

# The sizing's tables, committed as doc/sizing_table.md
.PHONY: sizing
sizing:
	$(TCLSH) benches/sizing_sheet.tcl

# The loop reference and the Q range at the nine points, on the extracted
# pair, mirror and bank; make unit runs the two gated points
.PHONY: qrange
qrange: views
	$(TCLSH) benches/reference_check.tcl
	signoff extract $(CONFIG) xcp qdac ftrim
	$(TCLSH) benches/qrange.tcl -extracted

# gm/ID and rppd tables, committed and left out of make test
tables:
	$(TCLSH) tables/generate.tcl

# Tables of the tap's decoupling devices, committed and left out of make test
.PHONY: decoupling-table
decoupling-table:
	$(TCLSH) tables/decoupling.tcl

# One resonator in common mode at the sizing's lowest case, against the
# sizing; make unit runs it too
.PHONY: common-mode
common-mode: views
	$(TCLSH) benches/common_mode.tcl

test: views unit checks
	signoff run signoff/bpf3.toml

clean:
	rm -rf build .tauvane-stage-*
