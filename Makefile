PYTHON ?= python3
CONFIG ?= signoff/withy_pump.toml
CORNER ?= tt
BENCH ?= reg

.PHONY: deps test signoff sim clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build .pytest_cache
