PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := multiplier bias vref clamp monitor
NETLISTS := $(CELLS:%=build/%.spice)

VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all netlists schematics match tt test signoff clean

all: netlists

netlists: $(NETLISTS)

# netlist as a real subcircuit, keeping junction areas
build/%.spice: xschem/%.sch
	@mkdir -p build
	xschem -q -x -n -s --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' -o build -N $*.spice $< >build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || (echo "$@: no subcircuit written" >&2; rm -f $@; exit 1)

# bias, vref and monitor are typed out by their scripts
schematics:
	cd xschem && for cell in bias vref monitor; do python3 $$cell.py; done

# board match, retuned on the built multiplier
match: build/multiplier.spice
	python3 scripts/tune_match.py

# whole harvester at tt
tt: netlists
	signoff sim signoff/harvester.toml top_start --corner tt

$(PYTHON): requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/harvester.toml

clean:
	rm -rf build
