PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
export PDK := ihp-sg13g2

.PHONY: all venv run test lib check-tables check-power check-yosys check-sta signoff clean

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

# the test netlist until werom writes SPEF of a routed design
STA_VERILOG ?= tests/cases/sta/sta_top.v
STA_TOP ?= sta_top
STA_SPEF ?= tests/cases/sta/clean.spef
check-sta: venv
	$(BIN)/werom check sta --verilog $(STA_VERILOG) --top $(STA_TOP) --liberty liberty/werom_sg13g2_typ.lib $(addprefix --spef ,$(STA_SPEF)) --out build

signoff:
	signoff run signoff/drivers.toml

clean:
	rm -rf build
