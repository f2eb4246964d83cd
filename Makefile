POINT ?= sensor_3v3
SPEC := specs/$(POINT).yaml
BUILD := build
SIZED := $(BUILD)/sized/$(POINT).json
CELLS := $(BUILD)/cells/$(POINT).json
PYTHON ?= python3
export OMP_NUM_THREADS := 1

.PHONY: all size cells netlists benches devices layout views signoff test clean

all: size cells netlists benches devices layout views

size: $(SIZED)

$(SIZED): $(SPEC) signoff/chopamp.limits.toml $(wildcard vitrik/*.py vitrik/size/*.py)
	$(PYTHON) -m vitrik --build $(BUILD) size $(SPEC)

cells:
	$(PYTHON) -m vitrik --build $(BUILD) cells $(SPEC)

netlists:
	$(PYTHON) -m vitrik.netlist $(CELLS) --out $(BUILD)

benches:
	$(PYTHON) -m vitrik --build $(BUILD) benches $(SPEC)

devices:
	$(PYTHON) -m vitrik.layout.devices $(CELLS) --out $(BUILD)

layout:
	$(PYTHON) -m vitrik.layout.cell $(CELLS) --out $(BUILD)

views:
	$(PYTHON) -m vitrik.layout.lef $(CELLS) --out $(BUILD)

signoff:
	signoff run signoff/chopamp.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
