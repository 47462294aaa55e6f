# Bidrow build, benches and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/bidrow.toml
CORNER ?= tt
BENCH ?= function

.PHONY: all setup generate check-generated layout picture test function bench bist flow model signoff cputime charge standby-split crossings area standby-temp standby-check plots plot-model clean

all: generate test

# install the Python packages the measurement code imports
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# type out the array and the bench stimulus
generate:
	$(PYTHON) spice/make_array.py
	$(PYTHON) -m bidrow.stimulus

# fail when a committed generated file differs from its generator's output
check-generated: generate
	git diff --exit-code -- spice/array16x16.spice 'benches/*.stim' 'benches/*.preset' 'benches/*.csv'

# draw the column slice, which the configurations read from build/gds
layout:
	$(PYTHON) layout/col_slice.py

# picture of the column slice for the docs
picture: layout
	$(PYTHON) layout/plot.py build/gds/col_slice.gds --out doc/col_slice.png

test: setup
	$(PYTHON) -m pytest -q tests

# main job: the whole macro writes and reads at typical
function: setup generate layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# one bench at one corner, e.g. make bench BENCH=access CORNER=ss_cold
bench: setup generate layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# March C- BIST testbench in Icarus, log in build/bist
bist:
	tb/run.sh

# BIST through the OpenROAD flow at 50 MHz, into build/flow
flow: setup
	flow/run.sh

# error model against the transistor read at one corner, e.g. make model CORNER=fs_hot
model: setup generate layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

signoff: setup generate layout
	$(SIGNOFF) run $(CONFIG)

# CPU time of every bench at every corner of the last sign-off run
cputime:
	$(PYTHON) -m bidrow.cputime build/signoff/bidrow/spec

# supply charge of one read and one write cycle, block by block, at typical
charge: setup generate layout
	$(SIGNOFF) extract $(CONFIG) col_slice
	$(PYTHON) -m bidrow.split charge

# standby current late in sleep, block by block, at ff_hot
standby-split: setup generate layout
	$(SIGNOFF) extract $(CONFIG) col_slice
	$(PYTHON) -m bidrow.split standby

# each block's shortest bench once at the crossings of the supply and temperature ranges
# A step that fails lets the others run. The table records it, and then fails the target.
crossings: setup generate layout
	$(PYTHON) -m bidrow.crossings stimulus
	-SIGNOFF=$(SIGNOFF) $(PYTHON) -m bidrow.crossings run
	$(PYTHON) -m bidrow.crossings table

# area of the macro: the drawn slices, and the other blocks scaled by the slice's density
area: setup layout
	$(PYTHON) -m bidrow.area

# standby current at tt and ff over the temperature range, into build/standby_temp
standby-temp: setup generate layout
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m bidrow.standby_temp run
	$(PYTHON) -m bidrow.standby_temp table

# the standby bench at ff_hot, against the sweep's figure there
standby-check: setup generate layout
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m bidrow.standby_temp check

# datasheet plots in doc/, each from a run of its own under build/plots
plots: standby-temp
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m bidrow.plots run access
	$(PYTHON) -m bidrow.plots access
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m bidrow.plots run snm
	$(PYTHON) -m bidrow.plots butterfly
	$(PYTHON) -m bidrow.plots standby
	$(PYTHON) -m bidrow.plots timing

# model against transistors, once the model bench is in the configuration
plot-model: setup generate layout
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m bidrow.plots run model
	$(PYTHON) -m bidrow.plots model --record

clean:
	rm -rf build .pytest_cache
