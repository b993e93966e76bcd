# harx: 10 Gb/s NRZ receiver slice on IHP SG13G2. `make` lists the targets.
SHELL := /bin/bash
BUILD := build/cmake
BIN   := $(BUILD)/bin
CORNER ?= tt

.PHONY: help tools test lane lane-perturb logic-tables layout regs-header flow flow-plot datasheet plots pushing-plot clean
help:
	@echo "harx targets:"
	@echo "  make tools            build the C++ measurement and model code ($(BIN))"
	@echo "  make test             what CI runs: the unit tests beside signoff run on every configuration"
	@echo "  make lane             the transistor lane at the typical corner (CORNER=ss|ff for others)"
	@echo "  make lane-perturb     the lane at tt, ss and ff on the committed tree and two perturbed"
	@echo "                        copies (docs/notes/lane-perturb-results.md); PERTURB_ARGS=\"--jobs N"
	@echo "                        --max-ngspice N\" for more lanes at once (default 3 and 6)"
	@echo "  make logic-tables     the logic bench's model tables tests/cases/model_tt, _ss, _ff from"
	@echo "                        the model bench's block runs (tools/logic_tables.sh; TABLE_CORNERS=tt)"
	@echo "  make layout           draw the ring (layout/harx_ring.py): build/layout/*.gds and"
	@echo "                        docs/plots/ring_layout.png"
	@echo "  make regs-header      write include/harx_regs.h (the register map's C header) from"
	@echo "                        rtl/harx_regs_pkg.sv (tools/gen_regs_header.py)"
	@echo "  make flow             the logic through the stock OpenROAD flow, timed at slow and fast"
	@echo "                        (signoff sim signoff/harx.toml flow --corner tt; flow/flow.sh)"
	@echo "  make flow-plot        draw docs/plots/ctrl_layout.png from the last make flow's GDS"
	@echo "  make datasheet        write docs/datasheet.md from a signoff run's reports (tools/gen_datasheet.py;"
	@echo "                        RUN=build/signoff by default, RUN_CI=1 when the run is CI's .ci/run)"
	@echo "  make plots            make docs/plots/*.png again from a signoff run (tools/plots.sh; RUN as"
	@echo "                        above, RUN_LABEL=\"the CI run of ...\" to name it in the plots;"
	@echo "                        JTOL_CORNERS: the jitter-tolerance plot's corners, tt by default, empty: not made)"
	@echo "  make pushing-plot RUN=DIR  draw docs/plots/pushing_ripple.png from one corner's model"
	@echo "                        bench run folder (e.g. build/signoff/harx/spec/model/tt)"
	@echo "  make clean            remove build/"

tools:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD) -j $$(nproc)

# What CI runs: the tests and signoff run, whole, on every configuration in signoff/, then the
# open list. Any unlisted test failure or a SIGNOFF FAIL/ERROR fails the target. The ring's GDS
# (make layout) comes first: both configurations read it (harx_ring is a drawn cell of each).
# The tests and the other configurations run beside signoff/harx.toml's run (each writes its own
# folders: CTest's under build/cmake, signoff's under build/signoff/NAME), their output held in
# build/ci/ and printed once harx.toml's run, whose output streams, has ended: the whole slice's
# run takes about 90 minutes, the tests about 2 and harx_ring.toml's about 2, which would
# otherwise come before and after it (docs/notes/ci-cost-idle-cores.md).
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_CONFIG := signoff/harx.toml
test: tools layout
	@rm -rf build/ci && mkdir -p build/ci; status=0; \
	tests/run-tests.sh $(BUILD) > build/ci/tests.log 2>&1 & tests_pid=$$!; \
	others=""; for cfg in $(filter-out $(MAIN_CONFIG),$(CONFIGS)); do \
	  n=$$(basename $$cfg .toml); \
	  signoff run $$cfg > build/ci/$$n.log 2>&1 & others="$$others $$!:$$cfg"; \
	done; \
	echo "== signoff run $(MAIN_CONFIG)"; \
	signoff run $(MAIN_CONFIG) || status=1; \
	echo "== tests (tests/run-tests.sh)"; \
	wait $$tests_pid || status=1; cat build/ci/tests.log; \
	for o in $$others; do \
	  cfg=$${o#*:}; echo "== signoff run $$cfg"; \
	  wait $${o%%:*} || status=1; cat build/ci/$$(basename $$cfg .toml).log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# The transistor lane at one corner (default tt), as signoff runs it.
lane: tools
	signoff sim signoff/harx.toml lane --corner $(CORNER)

# The lane at tt, ss and ff on the committed circuits, on the former CTLE degeneration (rsil alone) and
# with a 4 ps largest step (tools/lane_perturb.sh, each in a copy of the tree); writes the
# results table docs/notes/lane-perturb-results.md. A lane that stops fails the target.
lane-perturb: tools
	bash tools/lane_perturb.sh $(PERTURB_ARGS)

# The logic bench's tables from block runs of the committed circuits, one corner at a time
# (tools/logic_tables.sh: the model bench at each corner, its blocks/ copied with headers).
TABLE_CORNERS ?= tt ss ff
logic-tables: tools layout
	bash tools/logic_tables.sh $(TABLE_CORNERS)

# The ring's layout: GDS under build/layout/ (never committed) and its plot docs/plots/ring_layout.png.
PYTHON_EXE ?= python3
layout:
	$(PYTHON_EXE) layout/harx_ring.py

# The register map's C header from the register package; CTest logic.regs_header_fresh fails
# while the committed header differs from this target's output.
regs-header:
	python3 tools/gen_regs_header.py rtl/harx_regs_pkg.sv -o include/harx_regs.h

# The logic through the stock flow, as signoff runs it (the run folder under build/).
flow:
	signoff sim signoff/harx.toml flow --corner tt

# docs/plots/ctrl_layout.png, generated by flow/plot_layout.py from the routed block of the last
# `make flow` (FLOW_GDS to name another).
FLOW_GDS ?= $(firstword $(wildcard build/signoff/*/spec/flow/tt/orfs/results/ihp-sg13g2/harx_ctrl/base/6_final.gds build/flow/orfs/results/ihp-sg13g2/harx_ctrl/base/6_final.gds))
flow-plot:
	@test -n "$(FLOW_GDS)" || { echo "flow-plot: no 6_final.gds: run make flow first" >&2; exit 1; }
	$(PYTHON_EXE) flow/plot_layout.py $(FLOW_GDS) docs/plots/ctrl_layout.png

# The datasheet from one signoff run's reports: RUN holds harx/ and harx_ring/ (build/signoff of a
# tree that ran `signoff run` on both configurations). RUN_CI=1 says that the run is CI's.
RUN ?= build/signoff
RUN_CI ?= 0
datasheet:
	python3 tools/gen_datasheet.py $(RUN) $(if $(filter 1,$(RUN_CI)),--ci,--not-ci) -o docs/datasheet.md

# Every plot of docs/plots/ that a run folder makes, from RUN (tools/plots.sh), with
# docs/plots/provenance.tsv rewritten for them. JTOL_CORNERS: the jitter-tolerance plot's
# corners (tt by default: at ss and ff its 1 MHz runs did not end in 12 to 14 CPU minutes; empty:
# that plot is not made again, and the script says so); PLOT_JOBS harx-model
# runs at once for it.
RUN_LABEL ?=
JTOL_CORNERS ?= tt
PLOT_JOBS ?= 3
plots: tools
	JTOL_CORNERS="$(JTOL_CORNERS)" JOBS=$(PLOT_JOBS) bash tools/plots.sh $(RUN) $(if $(RUN_LABEL),"$(RUN_LABEL)")
# docs/plots/pushing_ripple.png from one corner's model bench run folder (tools/plot_pushing_ripple.py).
pushing-plot:
	@test -n "$(RUN)" || { echo "pushing-plot: RUN=<the model bench's run folder of one corner>" >&2; exit 1; }
	$(PYTHON_EXE) tools/plot_pushing_ripple.py $(RUN) --out docs/plots/pushing_ripple.png

clean:
	rm -rf build
