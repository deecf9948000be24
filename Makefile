# Tekal build

PYTHON ?= python3.11
VENV := .venv
STAMP := $(VENV)/.installed
# Run the sources of this tree, also in a copy whose venv points elsewhere
TEKAL := PYTHONPATH=src $(VENV)/bin/python -m tekal.cli
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export PDK := ihp-sg13g2

CELLS := tgate tgate_ref tgate_cm capunit caparray preamp latch ota cmfb comparator integrator
BENCHES := switch loopgain settle noise comparator ratio linearity
comma := ,
# The integrator's substrate-tap ring, checked by KLayout's Python module
RING_CHECK := $${PYTHON_EXE:-python3} tools/ring_check.py build/gds/integrator.gds --cell integrator

.PHONY: all netlists benches layout gds signoff test characterise parts pictures gmid ring-check clean

all: netlists benches gds

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

netlists: $(STAMP)
	$(TEKAL) netlist $(CELLS)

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
	$(RING_CHECK)

# One worker a core that this process may use (nproc honours taskset; pytest-xdist's auto counts every core
# once spicelib brings psutil), and each test file on one worker, so that its module fixtures run once
test: $(STAMP)
	$(VENV)/bin/pytest -n $$(nproc) --dist loadfile

characterise: netlists benches gds
	PYTHONPATH=src $(VENV)/bin/python -m tekal.characterise signoff/modulator.toml switch
	PYTHONPATH=src $(VENV)/bin/python -m tekal.characterise signoff/modulator.toml loopgain --schematic
	PYTHONPATH=src $(VENV)/bin/python -m tekal.characterise signoff/modulator.toml settle --schematic
	PYTHONPATH=src $(VENV)/bin/python -m tekal.characterise signoff/modulator.toml noise --schematic
	PYTHONPATH=src $(VENV)/bin/python -m tekal.characterise signoff/modulator.toml ratio
	PYTHONPATH=src $(VENV)/bin/python -m tekal.characterise signoff/modulator.toml linearity

# The integrator's schematic with every drawn part extracted inside it, and the comparator that the settle bench
# puts on its outputs, at every corner
PARTS := ota,cmfb,tgate,tgate_ref,tgate_cm,caparray,comparator
parts: netlists benches gds
	signoff extract signoff/modulator.toml $(subst $(comma), ,$(PARTS))
	for bench in settle loopgain noise; do \
	  PYTHONPATH=src $(VENV)/bin/python -m tekal.characterise signoff/modulator.toml $$bench --extracted $(PARTS) --jobs 2 --out build/characterise-parts || exit 1; \
	done

# Layout pictures for the datasheet, drawn by KLayout's Python module
PICTURED := tgate tgate_ref tgate_cm ota cmfb integrator preamp latch comparator
pictures: gds
	for cell in $(PICTURED); do $${PYTHON_EXE:-python3} tools/render_layout.py build/gds/$$cell.gds doc/images/$$cell.png --width 400 || exit 1; done

ring-check: gds
	$(RING_CHECK)

gmid: $(STAMP)
	PYTHONPATH=src $(VENV)/bin/python -m tekal.gmid --jobs 4

clean:
	rm -rf build
