PYTHON ?= python3
CONFIG ?= signoff/withy_pump.toml
CORNER ?= tt
BENCH ?= reg

.PHONY: deps test signoff sim layout layout-png crossings phase-sweep logic equivalence flow datasheet model-lint model-records clean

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

# skip controller RTL: bench and reset test, proof against the cells, OpenROAD flow
logic:
	bash rtl/logic.sh

equivalence:
	bash rtl/equivalence.sh

flow:
	bash flow/run.sh

# outside CI: block benches at the crossings of the ranges, and the light bench against the clock phase
crossings: layout
	signoff run sweeps/crossings.toml

phase-sweep: layout
	signoff run sweeps/phase.toml

# the model in both simulators
model-lint:
	mkdir -p build
	verilator --lint-only -Wall --timing --top-module withy_pump rtl/skipctl.sv model/withy_pump.sv
	iverilog -g2012 -Wall -o build/withy_pump_model.vvp rtl/skipctl.sv model/withy_pump.sv

# outside CI: the model's long records, with the parameters of a model bench run at tt
model-records: layout
	rm -rf build/model_records
	signoff sim $(CONFIG) model --corner tt -j 1 --out build/model_records
	$(PYTHON) -m model.records build/model_records doc/model_records

# outside CI: the datasheet's tables and curves from one sign-off run's output, named by RUN_NAME
RUN ?= build/signoff/withy_pump
RUN_NAME ?= the working copy
datasheet:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r doc/requirements.txt
	$(PYTHON) doc/tables.py $(RUN) "$(RUN_NAME)"
	$(PYTHON) doc/plots.py doc/model_records $(RUN) "$(RUN_NAME)"

clean:
	rm -rf build .pytest_cache
