# -----------------------------------------------------------------------------
# Makefile -- build, main job and tests of mbaquad
# -----------------------------------------------------------------------------

SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIG    = signoff/mbaquad.toml
CORNERS   = tt ss_cold ff_hot
RTL       = rtl/mbaquad_sequencer.sv rtl/mbaquad_cosim.sv
COSIM     = build/rtl/mbaquad_cosim.vvp
MODEL_SV  = rtl/mbaquad_sequencer.sv model/mbaquad_column.sv model/mbaquad_model_run.sv
MODEL     = build/model/mbaquad_model.vvp
TRIM      = build/trim/trim.csv build/trim/trim.spice
JOBS     ?= $(shell nproc)

export TMPDIR := /tmp

.PHONY: all build rtl model synth flow layout layout-png trim plots column crossed test unit rtl-test signoff pending clean

# ---------------------------------------------------------------- main job
# Builds everything, then converts the column at the typical corner.

all: build column

build: rtl model synth layout $(TRIM)

column: rtl
	@echo "column: converting three strips at tt, one simulation (several minutes)"
	$(SIGNOFF) sim $(CONFIG) column --corner tt --samples 0 -j 1

# ---------------------------------------------------------------- logic

rtl: $(COSIM)

$(COSIM): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s mbaquad_cosim $(RTL)

# ---------------------------------------------------------------- model
# The column model with the sequencer, for strips in Icarus; the model bench
# compiles its own copy in its run folder.

model: $(MODEL)

$(MODEL): $(MODEL_SV)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s mbaquad_model_run $(MODEL_SV)

synth: build/rtl/sequencer_synth.txt

# check -assert catches the loop that read_slang makes of an incomplete
# always_comb; the select catches any latch.
LATCHES = t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_*
SYNTH   = read_slang rtl/mbaquad_sequencer.sv; synth -top mbaquad_sequencer; check -assert; \
          select -assert-none $(LATCHES); tee -q -o $@ stat

build/rtl/sequencer_synth.txt: rtl/mbaquad_sequencer.sv
	@mkdir -p $(dir $@)
	yosys -q -p '$(SYNTH)'

# The sequencer through the stock OpenROAD flow into build/flow, on one
# core; prints its slack, derate and route figures.
flow:
	sh tools/flow_run.sh

# ---------------------------------------------------------------- layout
# The drawn core, from the kit's device generators, into build/layout.

MAGIC     = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT    = build/layout/core.gds

layout: $(LAYOUT)

$(LAYOUT): layout/core.tcl
	@mkdir -p $(dir $@)
	$(MAGIC) layout/core.tcl > build/layout/core.log 2>&1 || (tail -20 build/layout/core.log; false)
	@tail -1 build/layout/core.log

# Redraws the picture of the core in doc/ (needs the klayout module).
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout-png: $(LAYOUT)
	$(KLAYOUT_PYTHON) tools/layout_png.py $(LAYOUT) doc/core_layout.png --width 500

# ---------------------------------------------------------------- trim
# build/trim is regenerated from the trim bench at each corner, which
# simulates the extracted core; make trim also renews the committed copies
# in data/.

$(TRIM) &: cells/*.spice $(LAYOUT) benches/trim.sp tools/trim_search.py tools/trim_table.py
	$(PYTHON) tools/trim_table.py --config $(CONFIG) --jobs $(JOBS)

trim: $(TRIM)
	$(PYTHON) tools/trim_table.py --commit data

# ---------------------------------------------------------------- plots
# Redraws doc/*.png from the last sign-off run (needs matplotlib).

plots:
	$(PYTHON) tools/plot_datasheet.py --run build/signoff/mbaquad/spec --output doc

# ---------------------------------------------------------------- crossed corners
# Each block's shortest bench once at the crossings of the specification's
# ranges; not part of CI. The results are recorded in the design notes.

CROSSED = ss_high_cold,ff_low_hot,ss_low_hot,ff_high_cold,ss_cold_passives_low,ff_hot_passives_high

crossed: rtl
	$(SIGNOFF) sim crossings/corners.toml cta threshold trim --corner $(CROSSED) --samples 0 \
	    -j $(JOBS) --out build/crossed

# ---------------------------------------------------------------- tests

test: unit rtl-test synth signoff pending

unit:
	$(PYTHON) -m pytest -q tests

rtl-test: rtl
	bash tests/rtl/run.sh

signoff: build
	$(SIGNOFF) run signoff/core.toml -j $(JOBS)
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

pending:
	@echo "---- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
