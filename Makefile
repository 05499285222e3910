# ----------------------------------------------------------------------------
# Makefile   build, simulate and sign off GenVectorShifter
# ----------------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export TMPDIR   := /tmp
export TERM     ?= xterm

PYTHON     ?= python3
PYTHON_EXE ?= python3

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/gvs_*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists nodesets layout extracted run test crossings
all: build/python.stamp netlists decoder nodesets layout extracted

# Python packages that the benches, posts and tests import
PYTHON_PACKAGES := numpy scipy pytest matplotlib

build/python.stamp:
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)
	touch $@

include rtl/decoder.mk

netlists: $(NETLISTS)

# xschem leaf cells
# Each cell is netlisted through a one-instance sheet so that the .subckt line
# carries the parameters of its symbol.
export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/xschem

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	printf 'v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {%s.sym} 0 0 0 0 {name=x1}\n' $* >$(@D)/sheet_$*.sch
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(abspath $(@D)) -N sheet_$*.spice $(@D)/sheet_$*.sch >$@.log 2>&1 || true
	awk '/^\.subckt $* /{keep=1} keep && !/^\*\./{print} /^\.ends/{keep=0}' $(@D)/sheet_$*.spice >$@
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subckt for $*"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbol in $*"; rm -f $@; exit 1; }

# Nodesets of every net below the benches' XDUT, with gvs_core as extracted,
# which the AC benches set from one operating point to start the next ones
NODESET_SOURCES := spice/gvs_top.spice build/spice/gvs_decoder_held.spice $(NETLISTS) \
                   spice/ind_q10.spice $(DECODER_SPICE) build/extracted/gvs_core_merged.spice

nodesets: build/spice/gvs_top_nodesets.spice

# Nets of the AC decks around XDUT. Without nodesets they start from zero, and
# the supply, the bias input and the tied code pins then take several of the
# clamped iterations that each cost about 90 ms.
NODESET_OUTER := vdd ibias rf_in rf_out ph3 ph2 ph1 ph0 g2 g1 g0 load rst_n

build/spice/gvs_top_nodesets.spice: $(NODESET_SOURCES) gvs/nodesets.py
	$(PYTHON) -m gvs.nodesets $(NODESET_SOURCES) --top gvs_top --instance xdut \
	  --devices sg13_lv_nmos,sg13_lv_pmos,rppd,cap_cmim --outer "$(NODESET_OUTER)" --output $@

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $< >$@.log 2>&1 || true
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subckt for $*"; exit 1; }

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/gvs_core.gds

build/layout/gvs_core.gds: layout/gvs_core.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/gvs_core.log 2>&1 </dev/null
	@test -s $@ || { echo "magic wrote no $@, see build/layout/gvs_core.log"; exit 1; }

# Extracted core with its fingers merged, the netlist that the benches simulate
extracted: build/extracted/gvs_core_merged.spice

build/extracted/gvs_core_merged.spice: build/layout/gvs_core.gds layout/merge_fingers.py \
                                       spice/gvs_core.spice $(NETLISTS)
	signoff extract -D core_netlist= --to build/extracted/magic --out build/signoff/extract \
	  signoff/core.toml gvs_core >build/layout/extract.log 2>&1 || \
	  { cat build/layout/extract.log; exit 1; }
	python3 layout/merge_fingers.py build/extracted/magic/gvs_core.spice $@

# ----------------------------------------------------------------------------
# Whole circuit at typical, and the tests with sign-off
# ----------------------------------------------------------------------------
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

WALK_LOG := build/signoff/gvs.sim.walk/spec/walk/tt/command.log

run: all
	signoff sim signoff/gvs.toml walk --corner tt --samples 0
	@echo "state  phase  gain  phase_error_deg  gain_db  power_mw  landed"
	@awk '/^state / { printf "%5d  %5d  %4d  %15.2f  %7.2f  %8.2f  %6s\n", \
	  $$2, ($$2 < 16 ? $$2 : 15), ($$2 < 16 ? 7 : 0), $$3, $$4, $$5, $$6 }' $(WALK_LOG)

# The configurations run side by side, because the drawn core's DRC, LVS and
# extraction leave most cores free while the whole circuit's benches run.
test: all
	$(PYTHON) -m pytest -p no:cacheprovider -q
	@mkdir -p build/logs
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config >build/logs/signoff_$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; \
	  echo "signoff run signoff/$${entry#*:}.toml"; \
	  cat build/logs/signoff_$${entry#*:}.log; \
	done; \
	echo "Open items (signoff/pending):"; \
	grep -v '^#' signoff/pending | grep -v '^ *$$'; \
	exit $$status

# ----------------------------------------------------------------------------
# Crossing corners, outside CI
# ----------------------------------------------------------------------------
# One signoff sim per bench and corner, rerun when an input changes. Run with
# make -j4 to keep four ngspice runs going. A missed row or a run that stops
# fails the target after the summary.
CROSSINGS        := ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := vmcomp vgacap gain sparam phase margins supply
CROSSING_CONFIG  := signoff/crossings/gvs_crossings.toml
CROSSING_RUNS    := $(foreach corner,$(CROSSINGS),$(CROSSING_BENCHES:%=build/crossings/%.$(corner).log))

crossings: $(CROSSING_RUNS)
	@echo "bench    corner        result"
	@status=0; for log in $(CROSSING_RUNS); do \
	  run=$$(basename $$log .log); \
	  if grep -q '^exit 0$$' $$log && grep -q '^row ' $$log; then result=met; \
	  elif grep -q '^exit 0$$' $$log; then result=ran; \
	  elif grep -q '^row .*, missed' $$log && ! grep -q 'Error\|Traceback\|ngspice:' $$log; \
	  then result=missed; status=1; \
	  else result="did not run"; status=1; fi; \
	  printf '%-8s %-13s %s\n' $${run%%.*} $${run#*.} "$$result"; \
	  grep -h '^row ' $$log | sed 's/^/    /'; \
	done; exit $$status

CROSSING_INPUTS  := $(NETLISTS) build/spice/gvs_decoder_held.spice build/spice/gvs_top_nodesets.spice \
                    $(CROSSING_CONFIG) \
                    signoff/gvs.toml $(wildcard spice/*.spice benches/*.sp benches/lib/*.spice \
                    gvs/*.py gvs/post/*.py benches/*.py)

build/crossings/%.log: $(CROSSING_INPUTS)
	@mkdir -p $(@D)
	run=$*; rm -rf build/crossings/$$run; \
	signoff sim $(CROSSING_CONFIG) $${run%%.*} --corner $${run#*.} --samples 0 \
	  --out build/crossings/$$run >$@ 2>&1; echo "exit $$?" >>$@

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------
# Typical curves from the run folders of a sign-off run, and the drawn core.
# The label and the core's netlist are written on every curve, so give them
# for the run that is plotted (PLOT_LABEL="CI run of commit abc1234, 2026-12-23").
PLOT_RUNS  ?= build/signoff/gvs
PLOT_LABEL ?= local run of commit $(shell git describe --always --dirty 2>/dev/null)
PLOT_CORE  ?= extracted

.PHONY: plots
plots: build/python.stamp
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/plots/plots.py $(PLOT_RUNS) doc/plots \
	  --run "$(PLOT_LABEL)" --core $(PLOT_CORE)
	$(PYTHON_EXE) doc/plots/gvs_core_layout.py build/layout/gvs_core.gds doc/plots/gvs_core_layout.png
