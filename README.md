# werom

werom builds reduced-order models of on-chip wires and the timing views that let a static timer and a simulator use them. A net is read from SPEF and reduced with PVL (Padé approximation via the two-sided Lanczos process). Any unstable pole, or right-half-plane zero of a driving-point function, is then moved with the rank-one partial Padé update on the Lanczos matrix, so the model stays stable while it keeps matching as many moments as it can. We also characterise the IHP SG13G2 cells that drive these nets with our own ngspice decks and write NLDM Liberty for them, because a wire delay means nothing without the waveform of its driver. The method is the one of "Stable and Passive Reduced-Order Models Based on Partial Padé Approximation Via the Lanczos Process" (Bai, Feldmann and Freund), sections 2 to 4.

## Setting up and running

Two commands set up a fresh machine. Each creates the virtual environment in .venv from pyproject.toml first.

| Command | What it does |
|---|---|
| `make run` | reduces the fixed sample nets (tests/cases/netbench_sample_nets.txt) of the embedded sample, the SPEF of our own test layout (tests/cases/netbench.spef), into build/run (models.json and report.txt), with the receiver pin capacitances of our typical Liberty |
| `make test` | runs the test suite |

Further targets are `make layout` (routes flow/designs/netbench with OpenROAD-flow-scripts, extracts it with Magic and writes build/layout/netbench/netbench.spef), `make check-layout`, `make check-extraction` and `make check-sta-layout` on that build, `make lib`, `make lib-sample`, `make views`, `make check-tables`, `make check-power`, `make check-yosys` and `make signoff`.

## Driver libraries

The six driver cells (sg13g2_inv_4, sg13g2_buf_8, sg13g2_nand3_1, sg13g2_a21oi_1, sg13g2_mux2_1 and sg13g2_xor2_1) are characterised at typ, slow and fast with our own ngspice decks, as doc/characterisation.rst describes. The libraries are committed under liberty/ as generated files, one per corner, with the record of the points each one simulated.

| Command | What it does |
|---|---|
| `make lib` | characterises every cell at every corner, checks every table at the centre of each grid cell, and writes liberty/, liberty/sample/ and reports/tables_CORNER.txt (49 minutes on eight cores with the three corners side by side, for the libraries of f047ead) |
| `make lib-sample` | characterises one cell a corner afresh into build/sample, which signoff compares with liberty/sample |
| `make views` | writes each cell's Verilog view from the typical library into build/verilog |
| `make check-tables` | every delay, slew and internal energy table of the three libraries at six points a table that the characterisation never simulated, and at the named points of tests/cases/energy_unseen.csv; energy against a converged run of the energy deck |
| `make check-power` | leakage, pin capacitance, and internal energy at one grid point a table, against a second simulation with a deck of its own |
| `make check-yosys` | maps a small design of all six cells onto each corner's library. ABC cannot start on one of our libraries alone (`abc -liberty` aborts in Nf_ManCutMatch), because none of its cells is a two-input AND, NAND, OR or NOR, so a two-input NAND must go beside the library. The check gives ABC a large, slow one, which must stay unused in the mapped netlist |
| `make drivers-report` | writes reports/drivers.txt from the centre checks and signoff's kit medians |

## Wire timing

The wire-timing stage is built but not yet signed off (doc/wire_timing.rst, and werom:unbuilt:sdf in signoff/pending), so CI does not run it and `make run` writes no SDF yet.

| Command | What it does |
|---|---|
| `make csm` | writes the current-source models of every driver arc at the three corners into build/lib/CORNER |
| `make timing` | times the embedded sample with them into build/timing: models.json, netbench_typ.sdf, netbench_typ.tcl and the record of every wire |
| `make check-sdf` | holds the delays and slews that OpenSTA takes from those files to transistor-level runs of netbench's chains and of the wire cases in tests/cases/wires |


## Reducing nets

Two commands reduce the nets of a SPEF file. They take the same options and differ in what they write.

| Command | What it writes into --out |
|---|---|
| `werom reduce FILE.spef` | models.json and report.txt (default folder build/reduce) |
| `werom run FILE.spef` | every view of the nets (default folder build/run). Today these are models.json and report.txt, and the SDF, Verilog and plot views are not written yet |

A typical call is

    .venv/bin/werom reduce FILE.spef --order 8 [--s0 0] [--net NAME] [--liberty LIB] [--pin-cap PIN=FF]
        [--measure-receivers] [--build DIR] [--move-marginal] [--jobs N] [--out DIR]

and `werom --version` prints the version. The expansion point s0 is given in 1/ps and must be zero or positive. The worker count defaults to the CPUs the process may run on. A file of many nets shows a progress bar when stderr is a terminal, and every run ends with one line of nets reduced, failed and the time taken.

Every sink needs the pin capacitance of its receiver. It is taken from --pin-cap first (by sink such as u1:A, by port, or by CELL/PIN), then from our Liberty, then from our own ngspice measurement of the cell when --measure-receivers is given (werom/receivers.py, cached in build/steps/receivers.json). A sink that none of them covers fails its net. We never take a pin capacitance from the kit's Liberty.

report.txt states its units once at the top. It holds a table of nets (driver, total and pin capacitance, order asked and reached, end), a table of functions (moments kept and compared, Elmore delay, dominant pole, moves, band error), the receiver pins with the source of each capacitance, and the details of each net below. models.json names the unit of every field in its header and never holds a NaN or an infinity. A net that would is left out and listed as failed.

Inside werom every quantity is in kΩ, fF, nH, ps, mS and V, so R·C and L/R come out in ps. Units of SPEF and Liberty are converted at the edges.

## Tools it needs

Python 3.11 with numpy, scipy, matplotlib and tqdm (pinned in pyproject.toml), pytest, ngspice 45 with the OSDI models of the ihp-sg13g2 kit in $PDK_ROOT, OpenROAD-flow-scripts in $FLOW_HOME with OpenROAD and KLayout, Magic, OpenSTA, Yosys, and `signoff`, the project's sign-off tool. .ci/run installs what is missing and calls `make test`, rebuilds the layout and compares its SPEF with the committed one, reduces the sample nets, characterises the fixed sample of the driver libraries, runs our own checks and `signoff run signoff/drivers.toml`. Only a last line of `SIGNOFF PASS` from signoff is signed off. What is not met or not built yet stands in signoff/pending, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| flow/ | the test layout netbench (flow/designs/netbench) and the Magic extraction script |
| werom/ | the package: def_file.py, verilog_netlist.py and extract.py (layout to SPEF), spef.py and mna.py (step 1), lanczos.py (step 2), pade.py (step 3), partial_pade.py (step 4), moments.py and report.py (step 5), reduce.py and the command line |
| werom/characterise/, decks/ | characterisation of the driver cells and the SPICE deck templates |
| werom/checks/ | our own checks (`werom check ...`) |
| signoff/ | drivers.toml, the locked drivers.limits.toml and pending |
| liberty/ | the committed driver libraries of the three corners, and liberty/sample, which CI rebuilds and signoff compares |
| doc/ | design notes (design.rst, layout.rst, characterisation.rst) and the design review table |
| tests/ | pytest tests, tests/cases (inputs we write), tests/fixtures (inputs from elsewhere) |
