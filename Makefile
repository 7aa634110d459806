.PHONY: all setup rtl test sine clean

PYTHON ?= python3

all: rtl

# SET-UP
setup: build/.setup

build/.setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet numpy pytest matplotlib
	@mkdir -p $(@D) && touch $@

# RTL
RTL_SOURCES := $(wildcard rtl/*.sv)
RTL_VVP     := build/rtl/adc_logic.vvp

rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s adc_logic_cosim -o $@ $(RTL_SOURCES)

# TESTS
test: setup rtl
	$(PYTHON) -m pytest -q tests
	tclsh scripts/logic_smoke.tcl

# SINE AT TT
sine: setup rtl extracted
	tclsh scripts/sine.tcl

# LAYOUT
KLAYOUT_RUN := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
.PHONY: layout extracted layout-picture

layout: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.py
	$(KLAYOUT_RUN) -r layout/comparator.py

# Magic's netlist with each schematic instance's fingers merged back, which the sign-off simulates
extracted: build/layout/comparator.spice

build/layout/comparator.spice: build/layout/comparator.gds cells/comparator.sp cells/trim_dac.sp layout/extract.toml scripts/merge_fingers.tcl
	signoff extract layout/extract.toml comparator
	tclsh scripts/merge_fingers.tcl build/extracted/comparator.spice $@ cells/comparator.sp cells/trim_dac.sp

layout-picture: doc/layout_comparator.png

doc/layout_comparator.png: build/layout/comparator.gds layout/picture.py
	$(KLAYOUT_RUN) -r layout/picture.py

# CROSSINGS
# Outside CI: each block's shortest bench at the crossing corners, two runs at a time.
CROSSING_BENCHES ?= stability startup settle hold shift trim calmux codes
CROSSING_JOBS    ?= 2
.PHONY: crossings

crossings: rtl extracted
	tclsh scripts/crossings.tcl --benches "$(CROSSING_BENCHES)" --jobs $(CROSSING_JOBS)

clean:
	rm -rf build

# DATASHEET
# Outside CI, after a sign-off run. The sweep runs vvp about 5 s a frequency.
DATASHEET_FOLDER ?= build/signoff/doovik
DATASHEET_SLICE  ?= build/signoff/comparator
DATASHEET_COMMIT ?= $(shell git rev-parse --short HEAD 2>/dev/null)
DATASHEET_RUN    ?= sign-off
DATASHEET_OUTPUT ?= doc
MODEL_RUN        ?= tt_sample_1
SWEEP_RUN        ?= $(DATASHEET_FOLDER)/spec/model/$(MODEL_RUN)
SWEEP_WORK       ?= build/sndr_sweep
.PHONY: datasheet sndr-sweep datasheet-commit

datasheet-commit:
	@test -n "$(DATASHEET_COMMIT)" || { echo "datasheet: no commit to name the sign-off by" >&2; exit 1; }

datasheet: setup datasheet-commit
	$(PYTHON) measure/datasheet_table.py $(DATASHEET_FOLDER) --comparator $(DATASHEET_SLICE) \
		--commit $(DATASHEET_COMMIT) --output $(DATASHEET_OUTPUT)/datasheet_figures.rst
	tclsh scripts/datasheet_plots.tcl $(DATASHEET_FOLDER) --commit $(DATASHEET_COMMIT) --run "$(DATASHEET_RUN)" \
		--model-run $(MODEL_RUN) --output $(DATASHEET_OUTPUT)

sndr-sweep: setup datasheet-commit
	tclsh scripts/sndr_sweep.tcl $(SWEEP_RUN) --commit $(DATASHEET_COMMIT) --run "$(DATASHEET_RUN)" \
		--work $(SWEEP_WORK) --output $(DATASHEET_OUTPUT)/sndr_frequency.png
