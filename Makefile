PYTHON ?= python3
CONFIG ?= signoff/withy_pump.toml
CORNER ?= tt
BENCH ?= reg

.PHONY: deps test signoff sim layout layout-png crossings phase-sweep clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CONFIG)

sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

layout:
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl </dev/null
	$${PYTHON_EXE:-python3} layout/under_caps.py build/gds/ccpump.gds build/gds/auxpump.gds

layout-png: layout
	$${PYTHON_EXE:-python3} layout/png.py build/gds doc/core.png

# outside CI: block benches at the crossings of the ranges, and the light bench against the clock phase
crossings: layout
	signoff run sweeps/crossings.toml

phase-sweep: layout
	signoff run sweeps/phase.toml

clean:
	rm -rf build .pytest_cache
