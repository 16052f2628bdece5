# Wire cases

These four nets are the first cases of the reference runs in werom/netrun.py, which drive a net with an extracted driver cell in ngspice and load every sink with an extracted receiver cell. tests/cases/wires/make_wires.py writes them, so rerun it rather than editing a file (`.venv/bin/python tests/cases/wires/make_wires.py`). tests/test_netrun.py checks that the files still match the script.

| Net | Wire | Resistance | Capacitance | Pieces | Sinks |
|---|---|---|---|---|---|
| N1 | 1 mm line | 440 Ω | 169 fF | 120 | r1:A, r2:A and r3:A at 1/3, 2/3 and the end |
| N2 | 3 mm line | 1.3 kΩ | 500 fF | 300 | r1:A at 0.5 mm, r2:A at the end |
| N3 | 50 µm stub | 20 Ω | 8 fF | 5 | r1:A at the end |
| N4 | three 0.5 mm branches from the driver pin | 220 Ω a branch | 85 fF a branch | 50 a branch | r1:A, r2:A and r3:A at the branch ends |

Every piece is a pi section with half its capacitance at each end, and the files use 1 OHM and 1 FF. The pieces are about 10 µm long. Cutting each of them in two moved no delay or slew by more than 0.004 ps (buf_8 at typ with a 50 ps input slew), so the nets stand for distributed wires.

The driver pin drv:Z has no *D cell, because we run each net with more than one driver (sg13g2_inv_4 and sg13g2_buf_8 so far). netrun ties the output of the cell it is given to that node. Every sink is the A input of an sg13g2_inv_4, and netrun places that cell's extracted netlist there with 5 fF on its output.

The table of the first runs comes from

    .venv/bin/python -m werom.netrun tests/cases/wires/N*.spef --cell sg13g2_inv_4 --cell sg13g2_buf_8 --slew 50 --slew 400 --jobs 3
