# harx: 10 Gb/s NRZ receiver slice on IHP SG13G2. `make` lists the targets.
SHELL := /bin/bash
BUILD := build/cmake
BIN   := $(BUILD)/bin
CORNER ?= tt

.PHONY: help tools test lane lane-perturb logic-tables layout regs-header clean
help:
	@echo "harx targets:"
	@echo "  make tools            build the C++ measurement and model code ($(BIN))"
	@echo "  make test             what CI runs: unit tests, then signoff run on every configuration"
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
	@echo "  make clean            remove build/"

tools:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD) -j $$(nproc)

# What CI runs: the tests, then signoff run, whole, on every configuration in signoff/, then the
# open list. Any unlisted test failure or a SIGNOFF FAIL/ERROR fails the target. The ring's GDS
# (make layout) comes first: both configurations read it (harx_ring is a drawn cell of each).
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: tools layout
	tests/run-tests.sh $(BUILD)
	@status=0; for cfg in $(CONFIGS); do \
	  echo "== signoff run $$cfg"; \
	  signoff run $$cfg || status=1; \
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

clean:
	rm -rf build
