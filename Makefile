POINT ?= sensor_3v3
SPEC := specs/$(POINT).yaml
BUILD := build
SIZED := $(BUILD)/sized/$(POINT).json
CELLS := $(BUILD)/cells/$(POINT).json
DRAWN := $(BUILD)/cells/$(POINT).layout.json
TABLES := $(BUILD)/tables/tt.npz
MODELS := $(BUILD)/models/fit_report.txt
PYTHON ?= python3
export OMP_NUM_THREADS := 1

.PHONY: all tables models size cells netlists benches devices layout views extract signoff characterise test clean

# the benches start from the extracted block's operating point, so they come last
all: tables models size cells netlists devices layout views extract benches

tables: $(TABLES)

# one deck and one model load per corner, every corner written together
$(TABLES): signoff/chopamp.limits.toml vitrik/tables.py vitrik/ngspice.py vitrik/corners.py
	$(PYTHON) -m vitrik.tables signoff/chopamp.limits.toml --out $(BUILD)/tables

models: $(MODELS)

$(MODELS): $(TABLES) vitrik/ekv.py vitrik/tables.py vitrik/corners.py vitrik/flicker.py vitrik/noise.py
	$(PYTHON) -m vitrik.ekv signoff/chopamp.limits.toml --tables $(BUILD)/tables --out $(BUILD)/models --plots $(BUILD)/plots
	$(PYTHON) -m vitrik.flicker signoff/chopamp.limits.toml --out $(BUILD)

size: $(SIZED)

$(SIZED): $(SPEC) signoff/chopamp.limits.toml $(wildcard vitrik/*.py vitrik/size/*.py) vitrik/layout/pitches.py vitrik/layout/cell.py vitrik/layout/preamp.py
	$(PYTHON) -m vitrik --build $(BUILD) size $(SPEC)

cells:
	$(PYTHON) -m vitrik --build $(BUILD) cells $(SPEC)

netlists:
	$(PYTHON) -m vitrik.netlist $(CELLS) --out $(BUILD)

benches:
	$(PYTHON) -m vitrik --build $(BUILD) benches $(SPEC)

devices:
	$(PYTHON) -m vitrik.layout.devices $(DRAWN) --out $(BUILD)

layout:
	$(PYTHON) -m vitrik.layout.cell $(DRAWN) --out $(BUILD)
	$(PYTHON) -m vitrik.layout.capm $(BUILD)/gds/*.gds

views:
	$(PYTHON) -m vitrik.layout.lef $(DRAWN) --out $(BUILD)

extract:
	$(PYTHON) -m vitrik.extract $(DRAWN) --out $(BUILD)

signoff:
	signoff run signoff/chopamp.toml

# the long form of the chopped noise bench and the spread of its CI form, outside CI (about three core-hours)
JOBS ?= 4
characterise:
	$(PYTHON) -m vitrik.characterise --config signoff/characterise.toml --jobs $(JOBS) \
		--name "make characterise at $$(git rev-parse --short HEAD)"

# the tests run in one worker a core
test:
	$(PYTHON) -m pytest -q -n $$(nproc) tests

clean:
	rm -rf $(BUILD)
