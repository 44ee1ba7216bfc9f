PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := multiplier bias vref clamp monitor
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists tt test signoff clean

all: netlists

netlists: $(NETLISTS)

# netlist as a real subcircuit, keeping junction areas
build/%.spice: xschem/%.sch
	@mkdir -p build
	xschem -q -x -n -s --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' -o build -N $*.spice $< >build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || (echo "$@: no subcircuit written" >&2; rm -f $@; exit 1)

# whole harvester at tt
tt: netlists
	signoff sim signoff/harvester.toml top_start --corner tt

test:
	python3 -m pytest -q tests

signoff: netlists
	signoff run signoff/harvester.toml

clean:
	rm -rf build
