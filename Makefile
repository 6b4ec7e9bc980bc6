# flagic: the programmable switched-capacitor GIC biquad on IHP SG13G2.
#
#   make help              this list
#   make typical           the whole filter at typical, band-pass, 20 kHz, Q = 4: prints f0 and Q
#   make trim CORNER=slow  production trim at a corner's process, 3.3 V, 27 C, then the verify run
#   make thd | noise | pm | psrr | idd | startup
#                          one bench of signoff/flagic.toml at CORNER (default tt)
#   make layout lvs pex    draw the core in Magic (layout/*.tcl), check DRC and LVS, extract
#                          (build/pex: the whole-filter benches' netlists, fingers merged)
#                          and re-run each drawn block's row (signoff/<cell>.toml)
#   make logic | flow      the control logic's Icarus benches; its OpenROAD flow (build/flow)
#   make model             the real-number model over every code and response: doc/model_*.png
#   make codes             the transistors' f0 at F = 0, 3, 7 at every corner beside the model's
#   make test              the tool's tests (pytest), then `signoff run` on every configuration
#
# `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off.

SHELL := /bin/bash
.DEFAULT_GOAL := help
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIM = signoff sim signoff/flagic.toml

.PHONY: logic flow model codes help setup typical trim thd noise pm psrr idd startup pytest signoff test clean
.PHONY: layout layout-png lvs pex pex-netlists

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/flagic_*.tcl))

# The Python tool `flagic` (numpy and scipy) and pytest, from PyPI.
build/.setup: pyproject.toml $(wildcard flagic/*.py)
	$(PYTHON) -m pip install --quiet --upgrade . pytest
	@mkdir -p build && touch $@

setup: build/.setup

help:
	@sed -n '/^# flagic:/,/^$$/p' Makefile | sed 's/^# \{0,1\}//'

# A bench of signoff/flagic.toml in the background, its elapsed time printed every 30 s (ngspice
# prints nothing while it runs), then its output.
define sim_with_progress
	@mkdir -p build; $(SIM) $(1) > build/$(2).log 2>&1 & pid=$$!; start=$$(date +%s); \
	while kill -0 $$pid 2>/dev/null; do sleep 30; t=$$(( $$(date +%s) - start )); \
	  kill -0 $$pid 2>/dev/null && echo "  $(2): ngspice running, $$((t / 60)) min $$((t % 60)) s"; \
	done; wait $$pid; rc=$$?; cat build/$(2).log; exit $$rc
endef

typical: build/.setup layout pex-netlists
	@echo "make typical: the whole filter (drawn op-amps, bias and FBRs extracted) at tt, band-pass,"
	@echo "F = 7 (20 kHz), Q code 16, a 100 mV step at 5 us, 45 us simulated: about 5 minutes of"
	@echo "one core; then f0 and Q of the ringing (flagic ring) and the half-clock pattern."
	$(call sim_with_progress,typical --corner tt --samples 0,typical)
	@grep -Eo 'f0_hz=[^,]+' build/typical.log | sed 's/=/ = /'
	@grep -Eo '(^|[ ,])q=[^,]+' build/typical.log | sed 's/^[ ,]*//; s/=/ = /'

trim: build/.setup layout pex-netlists
	@echo "make trim: two ringing records at $(CORNER)'s process, 3.3 V, 27 C, side by side, then a"
	@echo "verify record at the corner's own supply and temperature: 5 to 10 minutes"
	$(call sim_with_progress,trim --corner $(CORNER) --samples 0,trim)

thd noise pm psrr idd startup: build/.setup layout pex-netlists
	$(call sim_with_progress,$@ --corner $(CORNER) --samples 0,$@)

# The control logic: its Icarus benches around the model, and its stock OpenROAD flow.
logic:
	$(PYTHON) benches/logic.py

flow:
	bash flow/run.sh

# The real-number model (model/flagic_model.sv at its tt defaults) over every F code, Q code and
# response: doc/model_responses.png, doc/model_f0_codes.png, doc/model_q_trim.png (Icarus, 30 s).
model: build/.setup
	$(PYTHON) model/curves.py

# The transistors' f0 at F = 0, 3 and 7 beside the model's (design review R4), one corner after
# another (bench codes, benches/model.py --codes 0 3 7): about an hour of CPU a corner, recorded
# in build/codes_CORNER.log, not in CI.
CODES_CORNERS ?= tt slow slow_hot fast
codes: build/.setup layout pex-netlists
	@for c in $(CODES_CORNERS); do \
	  $(SIM) codes --corner $$c --samples 0 > build/codes_$$c.log 2>&1; rc=$$?; \
	  tail -3 build/codes_$$c.log; [ $$rc -eq 0 ] || exit $$rc; \
	done

pytest: build/.setup
	$(PYTHON) -m pytest -q tests

# The drawn core: one Magic Tcl script a cell, written into build/layout/.
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/procs.tcl
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1 || { cat $*.log; exit 1; }

# flagic_fbrh is drawn by flagic_fbr's script with the half cell's array.
build/layout/flagic_fbrh.gds: layout/flagic_fbr.tcl

layout-png: layout
	for c in $(LAYOUT_CELLS); do $(PYTHON_EXE) layout/png.py build/layout/$$c.gds doc/layout_$$c.png || exit 1; done

lvs: layout
	for c in $(LAYOUT_CELLS); do signoff run signoff/$$c.toml --only drc,lvs || exit 1; done

pex: layout pex-netlists
	for c in $(LAYOUT_CELLS); do signoff run signoff/$$c.toml --only pex,spec || exit 1; done

# The whole-filter benches' netlists of the drawn cells (signoff/flagic.toml, key extracted):
# signoff's own extraction of each drawn cell with the parallel fingers of each device merged
# (flagic.fingers): the same circuit and capacitances, 2.5 times fewer MOS instances.
pex-netlists: $(LAYOUT_CELLS:%=build/pex/%.spice)

build/pex/%.spice: build/layout/%.gds signoff/%.toml flagic/fingers.py flagic/spice.py
	@mkdir -p build/pex
	signoff extract signoff/$*.toml $*
	$(PYTHON) -m flagic.fingers build/extracted/$*.spice $@

# Each configuration in signoff/, whole, all at once (the drawn blocks' checks take seconds
# beside flagic.toml's records); each one's output and wall time is printed when all have
# ended. SIGNOFF FAIL or ERROR fails. Four times as many bench runs as cores, about all of
# flagic.toml's at once: a command bench's records wait for a free core, the longest first
# (benches/records.py), so the benches must be started for their records to queue.
JOBS ?= $(shell echo $$(( 4 * $$(nproc) )))
signoff: build/.setup layout pex-netlists
	@pids=""; for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  ( start=$$(date +%s); signoff run -j $(JOBS) $$config > $$log 2>&1; rc=$$?; \
	    echo "wall time of $$config: $$(( $$(date +%s) - start )) s" >> $$log; exit $$rc ) & \
	  pids="$$pids $$!"; \
	done; rc=0; for pid in $$pids; do wait $$pid || rc=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$rc

# The tool's tests beside signoff's first minutes (one core for about a minute); either one's
# failure fails.
test: build/.setup layout pex-netlists
	@$(MAKE) --no-print-directory pytest > build/pytest.log 2>&1 & pid=$$!; \
	$(MAKE) --no-print-directory signoff; rc=$$?; \
	wait $$pid; prc=$$?; echo "== pytest =="; cat build/pytest.log; \
	[ $$prc -eq 0 ] && [ $$rc -eq 0 ]

clean:
	rm -rf build
