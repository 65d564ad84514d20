# hp12t: `make` builds every cell and view into build/, `make check` runs the whole suite.
SHELL := /bin/bash
.SUFFIXES:
.DELETE_ON_ERROR:
# the cores, read before OMP_NUM_THREADS is exported below (nproc honours it)
NPROC := $(shell nproc)
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(NPROC)
endif
MAKEFLAGS += --no-print-directory
# one thread per tool: parallel make jobs already fill the cores, and OpenMP threads competing
# for them spin against each other (ngspice ignores this; bench/spiceinit.sh sets its threads)
export OMP_NUM_THREADS := 1

ALL_CELLS := $(sort $(basename $(notdir $(wildcard cells/hp12t__*.tcl))))
CELLS ?= $(ALL_CELLS)
B := build

# the process kit (every script reads it through bench/kit.sh) and the Liberty corners
PDK ?= sky130A
export PDK
KNOWN_CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
CORNERS ?= $(KNOWN_CORNERS)

# ---- bad input stops here, one line each, before anything is written ------------------
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set)
endif
ifeq ($(wildcard $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc),)
$(error no kit '$(PDK)' under PDK_ROOT=$(PDK_ROOT))
endif
ifeq ($(wildcard $(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef),)
$(error FLOW_HOME=$(FLOW_HOME) has no platforms/sky130hd (the block flow reads its tech LEF))
endif
TOOLS := magic netgen klayout ngspice iverilog vvp openroad sta yosys tclsh python3
$(foreach t,$(TOOLS),$(if $(shell command -v $(t)),,$(error $(t) not found on PATH)))
$(foreach c,$(CELLS),$(if $(filter $(c),$(ALL_CELLS)),,$(error no such cell: $(c) (no cells/$(c).tcl))))
$(foreach c,$(CORNERS),$(if $(filter $(c),$(KNOWN_CORNERS)),,$(error no such corner: $(c) (known: $(KNOWN_CORNERS)))))

SRC_DEPS := tcl/hp12t.tcl tcl/build_cell.tcl tcl/build_cell.sh tech/template.tcl
GDS := $(CELLS:%=$(B)/gds/%.gds)
LIBS := $(CORNERS:%=$(B)/lib/hp12t_%.lib)

# Library-wide views and checks (Liberty, pipeline, block, faults) need every cell; with a
# subset of CELLS only the per-cell builds and checks run, and `make check` says so.
FULL := $(if $(filter-out $(CELLS),$(ALL_CELLS)),,1)

.PHONY: all check views reports release clean
all: $(GDS) $(B)/lef/hp12t_site.lef $(if $(FULL),$(LIBS) $(B)/views/hp12t.cdl)

# library CDL: every cell's hand-written CDL in one file (block LVS reads the committed copy)
$(B)/views/hp12t.cdl: $(ALL_CELLS:%=cells/%.cdl)
	@mkdir -p $(B)/views; { echo "* hp12t library CDL: cells/<cell>.cdl of every cell, joined by make"; cat $^; } > $@

$(B)/gds/%.gds: cells/%.tcl $(SRC_DEPS)
	@tcl/build_cell.sh $*
	@echo "built $*"

$(B)/lef/hp12t_site.lef: tcl/site_lef.tcl tech/template.tcl
	@mkdir -p $(B)/lef; tclsh tcl/site_lef.tcl $@

# Liberty: one ngspice session per corner over the extracted netlists of the whole library
$(B)/lib/hp12t_%.lib: bench/char.tcl views/hp12t.v $(GDS)
	@mkdir -p $(B)/lib; tclsh bench/char.tcl $(firstword $(subst _, ,$*)) $@
	@echo "characterised $*"

# ---- the suite ---------------------------------------------------------------------
# Every check runs through tests/check.sh, which keeps its verdict lines in build/res/<name>
# (and the tables it judged; tests/garbled.sh, run once all are done, judges them again on garbage)
# (a check that crashes, exits non-zero or prints no verdict becomes a FAIL line that names
# it). make -k runs them all; tests/summary.sh then holds the verdicts against the list it
# expects (tests/expected.sh) and the list of figures not yet met (tests/unmet.txt), and
# `make check` exits non-zero on any failure.
R := $(B)/res
RUN = @tests/check.sh $@
PHASE_CORNERS := tt ss fs ff sf
# Python with NumPy for the suite (and matplotlib for make reports), pinned, from PyPI
VENV := $(B)/venv
PY := $(VENV)/bin/python
CHECKS := $(foreach c,$(CELLS),$(R)/$(c).drc_magic $(R)/$(c).drc_klayout $(R)/$(c).lvs $(R)/$(c).lef $(R)/$(c).pin_access $(R)/$(c).contention) \
   $(R)/kitxor $(R)/mi_known $(R)/badinput
# the library-wide checks, the long ones and those others wait on first (make starts targets in
# this order: at -j2 a long chain started last would run alone at the end)
LIB_CHECKS := $(R)/block $(R)/sbox_block $(R)/sbox_sec_block $(CORNERS:%=$(R)/arc_%) $(PHASE_CORNERS:%=$(R)/phase_%) \
   $(R)/faults $(R)/sbox_spice_tt $(R)/sbox_spice_ss $(R)/energy_sec $(R)/kit_sbox $(R)/sbox_vs_kit $(R)/sbox $(R)/sbox_routed \
   $(R)/flip_energy $(R)/cdl $(R)/mix.drc_magic $(R)/mix.drc_klayout $(R)/site.lef $(R)/tap $(R)/static_tt $(R)/static_ss \
   $(R)/devcount $(R)/balance $(R)/pipeline $(R)/coverage $(CORNERS:%=$(R)/lib_%) $(CORNERS:%=$(R)/sta_%) $(R)/suite \
   $(R)/citations

check: all $(VENV)/ok
	@rm -rf $(R); mkdir -p $(R)
	@$(if $(FULL),,echo "CELLS is a subset: only per-cell checks run (Liberty, STA, phase, pipeline, block and fault checks need the whole library)")
	@start=$$(date +%s); $(MAKE) -k $(if $(FULL),$(LIB_CHECKS)) $(CHECKS); rc=$$?; \
	 $(if $(FULL),tests/check.sh $(R)/garbled tests/garbled.sh $(R);) \
	 tests/summary.sh $(R) $$(( $$(date +%s) - start )) $$rc tests/unmet.txt $(if $(FULL),full,subset) $(CHECKS) $(if $(FULL),$(LIB_CHECKS) $(R)/garbled)

$(VENV)/ok: bench/requirements.txt
	@python3 -m venv $(VENV) && PIP_NO_CACHE_DIR=1 $(VENV)/bin/pip install -q -r $< && touch $@

$(R)/mix.drc_magic: $(GDS)
	$(RUN) tests/drc_magic.sh mix "$(CELLS)"
$(R)/mix.drc_klayout: $(GDS)
	$(RUN) tests/drc_klayout.sh mix "$(CELLS)"
$(R)/%.drc_magic: $(B)/gds/%.gds $(B)/gds/hp12t__tap_1.gds
	$(RUN) tests/drc_magic.sh $*
$(R)/%.drc_klayout: $(B)/gds/%.gds $(B)/gds/hp12t__tap_1.gds
	$(RUN) tests/drc_klayout.sh $*
$(R)/%.lvs: $(B)/gds/%.gds cells/%.cdl
	$(RUN) tests/lvs.sh $*
$(R)/%.lef: $(B)/gds/%.gds
	$(RUN) tests/lef_compare.sh views/lef/$*.lef $(B)/lef/$*.lef
$(R)/%.pin_access: $(B)/gds/%.gds
	$(RUN) tests/pin_access.sh $*
# no path from VPWR to VGND in any gate state, in the hand-written CDL and in the extraction
$(R)/%.contention: $(B)/gds/%.gds cells/%.cdl tests/contention.tcl
	$(RUN) tclsh tests/contention.tcl cells/$*.cdl $* $(B)/ext/$*.lvs.spice $*
$(R)/block: $(GDS) tests/cases/ci_block.v
	$(RUN) tests/block.sh
$(R)/sbox: block/sbox/present_sbox.v tests/cases/present_sbox.txt views/hp12t.v
	$(RUN) tests/sbox.sh
$(R)/sbox_routed: $(R)/sbox_block views/hp12t.v
	$(RUN) tests/sbox.sh routed
$(R)/sbox_block: $(GDS) block/sbox/present_sbox.v
	$(RUN) tests/block.sh present_sbox block/sbox/present_sbox.v
# ngspice on the extracted routed S-box, one session per corner; the kit's S-box beside it
$(R)/sbox_spice_%: $(R)/sbox_block tests/cases/present_sbox.txt
	$(RUN) bench/sbox_spice.sh $*
$(R)/kit_sbox: tests/cases/present_sbox.txt
	$(RUN) bench/kit_sbox.sh
# the S-box at 1 MHz, tt, every supply: at most 3x the kit S-box's energy per evaluation (issue 20)
$(R)/sbox_vs_kit: $(R)/sbox_spice_tt $(R)/kit_sbox
	$(RUN) tests/sbox_kit.sh
# the same S-box from the leak-resistant _sec gates (issue 11): routed and signed off here; its
# ngspice run (logic, energy, every input pair for the MI) is in make reports, for CI time
$(B)/sbox/present_sbox_sec.v: block/sbox/present_sbox.v block/sbox/sec.sed
	@mkdir -p $(B)/sbox; sed -f block/sbox/sec.sed $< > $@
$(R)/sbox_sec_block: $(GDS) $(B)/sbox/present_sbox_sec.v
	$(RUN) tests/block.sh present_sbox_sec $(B)/sbox/present_sbox_sec.v
$(R)/cdl: $(B)/views/hp12t.cdl
	$(RUN) tests/cdl.sh views/hp12t.cdl $<
$(R)/site.lef: $(B)/lef/hp12t_site.lef
	$(RUN) tests/lef_compare.sh views/hp12t_site.lef $<
$(R)/tap: $(GDS)
	$(RUN) tests/tap_continuity.sh
$(R)/mi_known: bench/mi.py tests/mi_known.py $(VENV)/ok
	$(RUN) $(PY) tests/mi_known.py
$(R)/kitxor: $(GDS)
	$(RUN) tests/kitxor.sh $(CELLS)
$(R)/static_%: $(GDS)
	$(RUN) bench/static.sh $*
$(R)/phase_%: $(GDS)
	$(RUN) bench/phase.sh $*
$(R)/devcount: $(GDS)
	$(RUN) tclsh tests/devcount.tcl $(filter hp12t__ad%,$(CELLS))
$(R)/balance: $(GDS)
	$(RUN) tclsh tests/balance.tcl $(filter hp12t__ad%,$(CELLS))
# VPWR energy per flip of the entry and exit cells: the exit cell's flips <= 50 fJ (issue 20)
$(R)/flip_energy: $(B)/gds/hp12t__d2s_1.gds $(B)/gds/hp12t__s2d_1.gds $(B)/gds/hp12t__adbuf_1.gds bench/flip_energy.sh
	$(RUN) bench/flip_energy.sh
# energy per cycle of the _sec gates over every ordered code pair: NED <= 10% (issue 11)
$(R)/energy_sec: $(GDS) bench/energy.sh
	$(RUN) tests/energy_sec.sh
$(R)/pipeline: views/hp12t.v tests/pipeline.v tests/cases/pipeline_sta.v
	$(RUN) tests/pipeline.sh
$(R)/coverage: views/hp12t.v tests/cases/spec_functions.txt
	$(RUN) tests/coverage.sh
$(R)/lib_%: $(B)/lib/hp12t_%.lib
	$(RUN) tclsh tests/lib_compare.tcl views/lib/hp12t_$*.lib $<
$(R)/arc_%: $(B)/lib/hp12t_%.lib
	$(RUN) bench/arc.sh $(firstword $(subst _, ,$*)) views/lib/hp12t_$*.lib
$(R)/sta_%: $(B)/lib/hp12t_%.lib
	$(RUN) tests/sta.sh views/lib/hp12t_$*.lib
# (the Liberty fault is judged on arc_tt's simulation: the same deck)
$(R)/faults: $(GDS) $(LIBS) $(R)/block $(R)/arc_tt_025C_1v80 tests/cases/d2s_keeper_latch.cdl
	$(RUN) tests/faults.sh
# the suite's own planted cases (a check that dies, a Python without NumPy, gates on nothing,
# the unmet list, the release rule) and bad input (the made-up kit and corner `nokit`)
$(R)/suite: $(GDS) $(VENV)/ok $(R)/flip_energy $(R)/sbox_spice_tt
	$(RUN) tests/suite_faults.sh
$(R)/badinput:
	$(RUN) tests/badinput.sh
# every file the README, tests/gates.md, the reports and the views cite is there
$(R)/citations:
	$(RUN) tests/citations.sh

# A release (make release VERSION=x.y): refused with one line, before anything is built, while
# tests/unmet.txt holds a row or VERSION is not x.y; else every view built and packed with the
# GDS and datasheets under build/release/
ifneq ($(filter release,$(MAKECMDGOALS)),)
REFUSAL := $(shell tests/release.sh "$(VERSION)" tests/unmet.txt)
$(if $(REFUSAL),$(error $(REFUSAL)))
endif
release: all
	@tests/release.sh "$(VERSION)" tests/unmet.txt pack

# Copy the regenerated LEF and Liberty into views/ (after a deliberate change).
views: all
	@mkdir -p views/lef views/lib; cp $(CELLS:%=$(B)/lef/%.lef) views/lef/; cp $(B)/lef/hp12t_site.lef views/
	@$(if $(FULL),cp $(LIBS) views/lib/; cp $(B)/views/hp12t.cdl views/)

# Copy the reports that `make check` wrote under build/reports into reports/ (the S-box's
# pieces are assembled into one reports/sbox.md first, after its ngspice proof is rerun with
# what make check leaves out: the frequency sweep, the 1 MHz energy at ss, the _sec S-box).
REPORTS := signoff block sbox flip_energy $(CORNERS:%=sta_%) $(PHASE_CORNERS:%=phase_%)
# Then the reported-only benches (energy per code and code pair, the kit beside it), the
# datasheets, which read them and the committed views, and the frequency sweep and leakage.
# The PC frequency sweep and the mutual information (issue 12) plot with matplotlib from a venv;
# the attacker's view (bench/cpa.sh, issue 11) is a section of reports/leakage.md and reports/cpa.md.
reports: $(VENV)/ok
	@SBOX_FULL=1 bench/sbox_spice.sh tt > /dev/null & SBOX_FULL=1 bench/sbox_spice.sh ss > /dev/null & \
	 SBOX_FULL=1 SBOX=present_sbox_sec bench/sbox_spice.sh tt > /dev/null; wait
	@tests/sbox_report.sh
	@for r in $(REPORTS); do cp $(B)/reports/$$r.md reports/ || exit 1; echo "copied reports/$$r.md"; done
	@JOBS=$(NPROC) bench/energy.sh && JOBS=$(NPROC) bench/kit_energy.sh && bench/drive.sh
	@cp $(B)/reports/energy.md $(B)/reports/kit_energy.md $(B)/reports/drive.md reports/
	@tclsh bench/datasheets.tcl reports/datasheets
	@PYTHON=$(PY) JOBS=$(NPROC) bench/cpa.sh && cp $(B)/reports/cpa.md reports/
	@JOBS=$(NPROC) bench/sweep.sh && $(PY) bench/sweep_report.py && $(PY) bench/leakage_report.py

clean:
	rm -rf $(B)
