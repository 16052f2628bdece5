# werom

werom builds reduced-order models of on-chip wires and the timing views that let a static timer and a simulator use them. A net is read from SPEF and reduced with PVL (Padé approximation via the two-sided Lanczos process). Any unstable pole, or right-half-plane zero of a driving-point function, is then moved with the rank-one partial Padé update on the Lanczos matrix, so the model stays stable while it keeps matching as many moments as it can. We also characterise the IHP SG13G2 cells that drive these nets with our own ngspice decks and write NLDM Liberty for them, because a wire delay means nothing without the waveform of its driver. The method is the one of "Stable and Passive Reduced-Order Models Based on Partial Padé Approximation Via the Lanczos Process" (Bai, Feldmann and Freund), sections 2 to 4.

## Setting up and running

Two commands set up a fresh machine. Each creates the virtual environment in .venv from pyproject.toml first.

| Command | What it does |
|---|---|
| `make run` | reduces the fixed sample nets (tests/cases/netbench_sample_nets.txt) of the embedded sample, the SPEF of our own test layout (tests/cases/netbench.spef), into build/run (models.json and report.txt) |
| `make test` | runs the test suite |

Further targets are `make layout` (routes flow/designs/netbench with OpenROAD-flow-scripts, extracts it with Magic and writes build/layout/netbench/netbench.spef), `make check-layout`, `make check-extraction` and `make check-sta-layout` on that build, `make lib` (characterises the driver cells at the typical corner into build/lib/typ/werom_sg13g2_typ.lib and build/verilog/), `make check-tables` (the tables against fresh ngspice runs at points the characterisation never simulated) and `make signoff`.

The reduction itself is one command:

    .venv/bin/werom reduce FILE.spef --order 8 [--s0 0] [--net NAME] [--pin-cap PIN=FF] [--out DIR]

Inside werom every quantity is in kΩ, fF, nH, ps, mS and V, so R·C and L/R come out in ps. Units of SPEF and Liberty are converted at the edges.

## Tools it needs

Python 3.11 with numpy, scipy and matplotlib (pinned in pyproject.toml), pytest, ngspice 45 with the OSDI models of the ihp-sg13g2 kit in $PDK_ROOT, OpenROAD-flow-scripts in $FLOW_HOME with OpenROAD and KLayout, Magic, OpenSTA, Yosys, and `signoff`, the project's sign-off tool. .ci/run installs what is missing and calls `make test`, rebuilds the layout and compares its SPEF with the committed one, reduces the sample nets, builds the library, runs our own checks and `signoff run signoff/drivers.toml`. Only a last line of `SIGNOFF PASS` from signoff is signed off. What is not met or not built yet stands in signoff/pending, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| flow/ | the test layout netbench (flow/designs/netbench) and the Magic extraction script |
| werom/ | the package: def_file.py, verilog_netlist.py and extract.py (layout to SPEF), spef.py and mna.py (step 1), lanczos.py (step 2), pade.py (step 3), partial_pade.py (step 4), moments.py and report.py (step 5), reduce.py and the command line |
| werom/characterise/, decks/ | characterisation of the driver cells and the SPICE deck templates |
| werom/checks/ | our own checks (`werom check ...`) |
| signoff/ | drivers.toml, the locked drivers.limits.toml and pending |
| liberty/ | the committed Liberty sample, rebuilt and compared by signoff |
| doc/ | design notes (design.rst, layout.rst) and the design review table |
| tests/ | pytest tests, tests/cases (inputs we write), tests/fixtures (inputs from elsewhere) |
