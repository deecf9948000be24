# Tekal build

PYTHON ?= python3.11
VENV := .venv
STAMP := $(VENV)/.installed
# Run the sources of this tree, also in a copy whose venv points elsewhere
TEKAL := PYTHONPATH=src $(VENV)/bin/python -m tekal.cli
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export PDK := ihp-sg13g2

CELLS := tgate tgate_ref tgate_cm capunit caparray preamp latch comparator cmfb
# Cells drawn so far are in CELLS; the others are schematics until their layouts exist
SCHEMATICS := $(CELLS) ota integrator
BENCHES := switch loopgain settle noise comparator

.PHONY: all netlists benches layout gds signoff test characterise gmid clean

all: netlists benches gds

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

netlists: $(STAMP)
	$(TEKAL) netlist $(SCHEMATICS)

benches: $(STAMP)
	$(TEKAL) bench $(BENCHES)

layout: $(STAMP)
	for cell in $(CELLS); do $(TEKAL) layout $$cell || exit 1; done

gds: layout
	mkdir -p build/gds
	for cell in $(CELLS); do \
	  echo "magic: $$cell"; \
	  (cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $$cell.tcl < /dev/null > $$cell.magic.log 2>&1) || { tail -n 20 build/layout/$$cell.magic.log; exit 1; }; \
	  test -s build/gds/$$cell.gds || { echo "no GDS for $$cell"; tail -n 20 build/layout/$$cell.magic.log; exit 1; }; \
	done

signoff: netlists benches gds
	signoff run signoff/modulator.toml
	signoff run signoff/bandgap.toml

test: $(STAMP)
	$(VENV)/bin/pytest

characterise: netlists benches gds
	PYTHONPATH=src $(VENV)/bin/python -m tekal.characterise signoff/modulator.toml switch
	PYTHONPATH=src $(VENV)/bin/python -m tekal.characterise signoff/modulator.toml loopgain --schematic
	PYTHONPATH=src $(VENV)/bin/python -m tekal.characterise signoff/modulator.toml settle --schematic
	PYTHONPATH=src $(VENV)/bin/python -m tekal.characterise signoff/modulator.toml noise --schematic

gmid: $(STAMP)
	PYTHONPATH=src $(VENV)/bin/python -m tekal.gmid --jobs 4

clean:
	rm -rf build
