PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
export PDK := ihp-sg13g2

.PHONY: all venv run test lib lib-sample extracted views drivers-report check-stamps csm timing check-sdf layout check-layout check-extraction check-sta-layout check-tables check-power check-yosys check-sta check-steps signoff clean bench study

all: test

$(BIN)/werom: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

venv: $(BIN)/werom

# the embedded sample: our own layout's SPEF and its fixed list of nets
SAMPLE_SPEF := tests/cases/netbench.spef
SAMPLE_NETS := $(shell sed -e 's/\#.*//' tests/cases/netbench_sample_nets.txt)
# a receiver that our Liberty lacks would be measured with our own ngspice runs, cached in build/steps
run: venv
	$(BIN)/werom run $(SAMPLE_SPEF) $(addprefix --net ,$(SAMPLE_NETS)) --liberty liberty/werom_sg13g2_typ.lib \
		--measure-receivers --build build --out build/run

test: venv
	$(BIN)/python -m pytest -q -rs

CORNERS := typ slow fast
DRIVER_CELLS := sg13g2_inv_4 sg13g2_buf_8 sg13g2_nand3_1 sg13g2_a21oi_1 sg13g2_mux2_1 sg13g2_xor2_1 sg13g2_tiehi sg13g2_tielo
# the fixed sample that CI characterises again, one cell a corner
SAMPLE_CELLS_typ := sg13g2_xor2_1
SAMPLE_CELLS_slow := sg13g2_nand3_1
SAMPLE_CELLS_fast := sg13g2_inv_4

# named points that every check of the tables judges besides its own
TABLE_CASES := tests/cases/energy_unseen.csv

# Every cell at every corner and the check at every grid-cell centre, several hours on two
# cores. It writes the committed libraries under liberty/, their samples and the reports.
lib: venv
	$(foreach corner,$(CORNERS),$(call build_corner,$(corner)))

define build_corner
	$(BIN)/werom characterise --corner $(1) --out build
	$(BIN)/werom check tables --corner $(1) --cases $(TABLE_CASES) --out build
	cp build/lib/$(1)/werom_sg13g2_$(1).lib build/lib/$(1)/werom_sg13g2_$(1).points.json.gz build/lib/$(1)/werom_sg13g2_$(1).stamps.json liberty/
	$(BIN)/werom views liberty/werom_sg13g2_$(1).lib --sample liberty/sample/werom_sg13g2_$(1).lib --cells $(SAMPLE_CELLS_$(1))
	cp build/reports/tables_$(1).txt reports/

endef

# the sample again from ngspice, which signoff compares with liberty/sample
lib-sample: venv
	$(foreach corner,$(CORNERS),$(BIN)/werom characterise --corner $(corner) --cells $(SAMPLE_CELLS_$(corner)) --out build/sample$(newline))

# the kit's extracted cells, which the checks simulate
extracted: venv
	signoff extract signoff/drivers.toml $(DRIVER_CELLS) --to build/extracted

views: venv
	$(BIN)/werom views liberty/werom_sg13g2_typ.lib --verilog build/verilog

check-tables: extracted
	$(foreach corner,$(CORNERS),$(BIN)/werom check tables --corner $(corner) --liberty liberty/werom_sg13g2_$(corner).lib --points fixed \
		--cases $(TABLE_CASES) --out build$(newline))

check-power: extracted
	$(foreach corner,$(CORNERS),$(BIN)/werom check power --corner $(corner) --liberty liberty/werom_sg13g2_$(corner).lib --out build$(newline))

check-stamps: extracted
	$(foreach corner,$(CORNERS),$(BIN)/werom check stamps --corner $(corner) --liberty liberty/werom_sg13g2_$(corner).lib --out build$(newline))

check-yosys: venv
	$(foreach corner,$(CORNERS),$(BIN)/werom check yosys --corner $(corner) --liberty liberty/werom_sg13g2_$(corner).lib --out build$(newline))

# current-source models of every driver arc, beside the build's libraries
csm: extracted
	$(foreach corner,$(CORNERS),$(BIN)/werom csm --corner $(corner) --out build$(newline))

# the embedded sample timed with the current-source drivers into SDF and Tcl (not yet signed off: signoff/pending)
TIMING_SETTINGS := tests/cases/timing/netbench.toml
timing: csm
	$(BIN)/werom run $(SAMPLE_SPEF) --liberty liberty/werom_sg13g2_typ.lib --verilog tests/cases/netbench_routed.v \
		--timing $(TIMING_SETTINGS) --csm build/lib/typ/werom_sg13g2_typ.csm.json --out build/timing

check-sdf: csm
	$(foreach corner,$(CORNERS),$(BIN)/werom check sdf --spef $(SAMPLE_SPEF) --verilog tests/cases/netbench_routed.v \
		--timing $(subst _typ,,tests/cases/timing/netbench_$(corner).toml) --liberty liberty/werom_sg13g2_$(corner).lib \
		--csm build/lib/$(corner)/werom_sg13g2_$(corner).csm.json $(addprefix --wires ,$(wildcard tests/cases/wires/N*.spef)) --out build$(newline))

drivers-report: venv
	$(BIN)/werom drivers-report

define newline


endef

# the sample nets and the RLC cases of tests/cases/rlc
RLC_CASES := $(wildcard tests/cases/rlc/peec.sp tests/cases/rlc/package.sp tests/cases/rlc/wire.sp)
check-steps: venv
	$(BIN)/werom check steps --spef $(SAMPLE_SPEF) --nets-file tests/cases/netbench_sample_nets.txt \
		--liberty liberty/werom_sg13g2_typ.lib $(addprefix --case ,$(RLC_CASES)) --out build

# the test netlist until werom writes SPEF of a routed design
STA_VERILOG ?= tests/cases/sta/sta_top.v
STA_TOP ?= sta_top
STA_SPEF ?= tests/cases/sta/clean.spef
check-sta: venv
	$(BIN)/werom check sta --verilog $(STA_VERILOG) --top $(STA_TOP) --liberty liberty/werom_sg13g2_typ.lib $(addprefix --spef ,$(STA_SPEF)) --out build

# routed test layout and its extraction
FLOW_HOME ?= /opt/orfs/flow
PDK_ROOT ?= /opt/pdk
DESIGN := netbench
LAYOUT := build/layout/$(DESIGN)
ROUTED := $(LAYOUT)/flow/results/ihp-sg13g2/$(DESIGN)/base
CELL_LEF := $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: venv
	rm -rf $(LAYOUT)
	mkdir -p $(LAYOUT)/magic
	@echo "flow: $(DESIGN) on $$(nproc) cores, log in $(LAYOUT)/flow.log"
	env -u MAKEFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/designs/$(DESIGN)/config.mk \
		WORK_HOME=$(CURDIR)/$(LAYOUT)/flow NUM_CORES=$$(nproc) > $(LAYOUT)/flow.log 2>&1 || { tail -30 $(LAYOUT)/flow.log; exit 1; }
	@echo "magic: resistance extraction, log in $(LAYOUT)/magic/magic.log"
	cd $(LAYOUT)/magic && WEROM_GDS=$(CURDIR)/$(ROUTED)/6_final.gds WEROM_TOP=$(DESIGN) \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/flow/magic/extract.tcl > magic.log 2>&1 < /dev/null || { tail -30 magic.log; exit 1; }
	$(BIN)/werom extract --def $(ROUTED)/6_final.def --ext $(LAYOUT)/magic/$(DESIGN).ext --res-ext $(LAYOUT)/magic/$(DESIGN).res.ext \
		--lef $(CELL_LEF) --out $(LAYOUT)/$(DESIGN).spef

check-layout: venv
	$(BIN)/werom check layout --source flow/designs/$(DESIGN)/$(DESIGN).v --routed $(ROUTED)/6_final.v --def $(ROUTED)/6_final.def --top $(DESIGN)

check-extraction: venv
	$(BIN)/werom check extraction --spef $(LAYOUT)/$(DESIGN).spef --def $(ROUTED)/6_final.def --ext $(LAYOUT)/magic/$(DESIGN).ext \
		--lef $(CELL_LEF) --verilog $(ROUTED)/6_final.v --rcx $(ROUTED)/6_final.spef --report build/reports/extraction_$(DESIGN).txt

# our Liberty holds two of the layout's eight cells so far, so every cell comes from the kit here
check-sta-layout: venv
	$(BIN)/werom check sta --verilog $(ROUTED)/6_final.v --top $(DESIGN) --liberty liberty/werom_sg13g2_typ.lib --spef $(LAYOUT)/$(DESIGN).spef --out build

# werom reduce and werom run with its wire timing beside OpenSTA on one core; not a test, and slow (about 23 min)
BENCH_CORE ?= 4
BENCH_FLAGS ?=
bench: venv
	$(BIN)/python bench/bench.py --core $(BENCH_CORE) --out reports/bench.txt $(BENCH_FLAGS)

# Elmore, AWE, Arnoldi, PRIMA, PVL and PVL with the update against ngspice; not a test (about 2 min on two cores)
study: venv
	$(BIN)/werom study --out build --report reports/study.md

signoff:
	signoff run signoff/drivers.toml

clean:
	rm -rf build
