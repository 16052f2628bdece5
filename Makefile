PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
export PDK := ihp-sg13g2

.PHONY: all venv run test lib check-tables check-power check-yosys signoff clean

all: test

$(BIN)/werom: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

venv: $(BIN)/werom

run: venv
	$(BIN)/werom run tests/cases/sample.spef --liberty liberty/werom_sg13g2_typ.lib --out build/run

test: venv
	$(BIN)/python -m pytest -q

lib: venv
	$(BIN)/werom characterise --corner typ --out build

check-tables: venv
	$(BIN)/werom check tables --corner typ --out build

check-power: venv
	$(BIN)/werom check power --corner typ --out build

check-yosys: venv
	$(BIN)/werom check yosys --out build

signoff:
	signoff run signoff/drivers.toml

clean:
	rm -rf build
