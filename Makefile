# ifguard library

PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIG := signoff/ifguard.toml

# The DICE flip-flop that the strike targets below run on
DFF := ifg_dice_dff_1

# Journal of every ngspice process and solve, by stage; a copy of the project keeps its own
export IFGUARD_JOURNAL := $(CURDIR)/build/journal.tsv

# Print a stage's wall time after it, and name the stage in the journal
timed = start=$$(date +%s); export IFGUARD_STAGE="$(2)"; $(1); status=$$?; echo "time: $(2) $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all plans fo4 journal generate draw abstract extract characterise model datasheets views reports taps hardening tightened seu-schematic seu-extracted seu-stages seu-corners seu-150 platform block block-flow block-kit test check-env clean

all: datasheets

# Solve each DICE cell's wiring plan from scratch into cells/CELL/CELL.plan.json; CI never runs this
plans: check-env
	@$(call timed,$(PYTHON) -m ifguard plans,plans)

generate: check-env
	@$(call timed,$(PYTHON) -m ifguard generate,generate)

draw: generate
	@$(call timed,$(PYTHON) -m ifguard draw,draw)

abstract: draw
	@$(call timed,$(PYTHON) -m ifguard abstract,abstract)

extract: abstract
	@$(call timed,$(PYTHON) -m ifguard extract,extract)

characterise: extract
	@$(call timed,$(PYTHON) -m ifguard.characterise,characterise)

model: characterise
	@$(call timed,$(PYTHON) -m ifguard.verilog,model)

datasheets: model
	@$(call timed,$(PYTHON) -m ifguard.datasheet,datasheets)

# Compare the FO4 delay of each logic cell with its Liberty and denser tables, into reports/fo4.md; CI never runs this
fo4: model
	@$(call timed,$(PYTHON) -m ifguard.datasheet.fo4,fo4)

# Print the ngspice runs and solver time of each stage from the journal
journal:
	@$(PYTHON) -m ifguard.journal build/journal.tsv

# Copy the built views and datasheets to their committed paths; CI never runs this
views: all
	$(PYTHON) -m ifguard views

# Write reports/density.md, reports/characterisation.md, reports/hardening.md and reports/block.md from this
# build, and reports/seu.md from the last signoff run and build/seu/grid
reports: all
	@$(call timed,$(PYTHON) -m ifguard.density report,density report)
	@$(call timed,$(PYTHON) -m ifguard.characterise.report,characterisation report)
	@$(MAKE) --no-print-directory hardening
	@$(call timed,$(PYTHON) -m ifguard.hardening report,hardening report)
	@$(call timed,$(PYTHON) -m ifguard.upset report $(DFF),seu report)
	@$(MAKE) --no-print-directory block-flow block-kit
	@$(call timed,$(PYTHON) -m ifguard.block report,block report)

# Run the kit's LVS on every cell and fail unless each matches with one tap device per ring
taps:
	@$(call timed,$(PYTHON) -m ifguard.taps,taps)

# Run the kit's DRC and the hardening deck on every built cell and on an abutted row, into build/hardening
hardening: tightened
	@$(call timed,$(PYTHON) -m ifguard.hardening,hardening)

# Check rules/tightened.json against the kit's default values
tightened:
	@$(PYTHON) -m ifguard.kitdrc tightened

# Strike every node of the flip-flop's schematic and of the kit's, into doc/dice_dff_strikes.rst; CI does not run it
seu-schematic: check-env
	@$(call timed,$(PYTHON) -m ifguard.seu schematic $(DFF) --out doc/dice_dff_strikes.rst,seu-schematic)

# Strike every node of the flip-flop's extracted netlist, into doc/dice_dff_strikes_extracted.rst; CI does not run it
seu-extracted: extract
	@$(call timed,$(PYTHON) -m ifguard.seu extracted $(DFF) --out doc/dice_dff_strikes_extracted.rst,seu-extracted)

# Strike the flip-flop's schematic with both output stages, into doc/dice_dff_stages.rst; CI does not run it
seu-stages: check-env
	@$(call timed,$(PYTHON) -m ifguard.seu stages $(DFF) --old tests/cases/ifg_dice_dff_1_q_inverter.cdl --out doc/dice_dff_stages.rst,seu-stages)

# Strike the extracted flip-flop over the study's full grid, typical and slow, into build/seu/grid; CI does not run it
seu-corners: extract
	@$(call timed,$(PYTHON) -m ifguard.upset grid $(DFF) --process tt --temps -40 27 125,seu-corners typ)
	@$(call timed,$(PYTHON) -m ifguard.upset grid $(DFF) --process ss --temps -40 27 125,seu-corners slow)

# The same grid at 150 C, typical and slow; CI does not run it
seu-150: extract
	@$(call timed,$(PYTHON) -m ifguard.upset grid $(DFF) --process tt --temps 150,seu-150 typ)
	@$(call timed,$(PYTHON) -m ifguard.upset grid $(DFF) --process ss --temps 150,seu-150 slow)

# Write the OpenROAD-flow-scripts platform of the library into build/platform
platform: all
	@$(call timed,$(PYTHON) -m ifguard.platform,platform)

# Run the wave 1 block through OpenROAD-flow-scripts to its final GDS in build/block
block: all
	@$(MAKE) --no-print-directory block-flow

# Write the platform and run the block's flow on what is already built, as make test does after its build
block-flow:
	@$(call timed,$(PYTHON) -m ifguard.platform,platform)
	@test -n "$$FLOW_HOME" || { echo "FLOW_HOME is not set; it must name the flow folder of OpenROAD-flow-scripts"; exit 1; }
	@rm -rf build/block
	@$(call timed,$(MAKE) --no-print-directory -C $$FLOW_HOME DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		PLATFORM_DIR=$(CURDIR)/build/platform/ifguard-sg13g2 WORK_HOME=$(CURDIR)/build/block IFGUARD_ROOT=$(CURDIR) \
		NUM_CORES=$$(nproc) OR_SEED=1 > build/block.log 2>&1 || { tail -20 build/block.log; echo "block: the flow failed; see build/block.log"; exit 1; },block)
	@cp build/block/results/ifguard-sg13g2/ifg_block/base/6_final.odb build/block/results/ifguard-sg13g2/ifg_block/base/6_final.gds build/block/

# Run the same block mapped to the kit's cells on the stock ihp-sg13g2 platform, into build/block_kit; make test does not run it
block-kit:
	@test -n "$$FLOW_HOME" || { echo "FLOW_HOME is not set; it must name the flow folder of OpenROAD-flow-scripts"; exit 1; }
	@rm -rf build/block_kit
	@$(PYTHON) -m ifguard.block kit
	@$(call timed,$(MAKE) --no-print-directory -C $$FLOW_HOME DESIGN_CONFIG=$(CURDIR)/block/kit.mk \
		WORK_HOME=$(CURDIR)/build/block_kit IFGUARD_ROOT=$(CURDIR) NUM_CORES=$$(nproc) OR_SEED=1 \
		> build/block_kit.log 2>&1 || { tail -20 build/block_kit.log; echo "block-kit: the flow failed; see build/block_kit.log"; exit 1; },block-kit)
	@cp build/block_kit/results/ihp-sg13g2/ifg_block/base/6_final.odb build/block_kit/results/ihp-sg13g2/ifg_block/base/6_final.gds build/block_kit/

test: all
	@$(call timed,$(PYTHON) -m pytest -q -n $(shell $(PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))') --dist loadgroup tests,pytest)
	@$(MAKE) --no-print-directory taps
	@$(MAKE) --no-print-directory hardening
	@$(call timed,$(PYTHON) -m ifguard.density report --out build/reports/density.md,density)
	@$(MAKE) --no-print-directory block-flow
	@$(call timed,$(SIGNOFF) run $(CONFIG),signoff)

check-env:
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT=$$PDK_ROOT has no ihp-sg13g2"; exit 1; }
	@$(PYTHON) -c "import klayout.db" || { echo "$(PYTHON) has no klayout module"; exit 1; }
	@command -v magic >/dev/null || { echo "magic is not on PATH"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "$(SIGNOFF) is not on PATH"; exit 1; }

clean:
	rm -rf build
