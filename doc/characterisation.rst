Driver cells
============

We characterise the six cells that drive and load the nets of our layouts and the two tie cells that hold their side inputs, at three corners, with our own ngspice decks on the kit's extracted layouts (the netlists that ``signoff extract`` writes, so that signoff simulates the same transistors and parasitics). The kit's Liberty gives only the starting index ranges and the thresholds. Every number in our tables comes from our runs.

=======  ==========  ======  =======
Corner   Section     VDD     Temp.
=======  ==========  ======  =======
typ      mos_tt      1.20 V  25 °C
slow     mos_ss      1.08 V  125 °C
fast     mos_ff      1.32 V  −40 °C
=======  ==========  ======  =======

Each corner has one library, werom_sg13g2_CORNER, with its own operating_conditions, nom_process, nom_voltage and nom_temperature.

Arcs and side states
--------------------

The arcs of a cell follow from its function (werom/characterise/cells.py). For each input and output we list the levels of the other inputs at which the input switches the output. Where there is one such side state, the arc is written once, with no ``when``. Where there are several, each state gets its own timing group with ``when`` and ``sdf_cond``, and a default group without them holds the slowest case.

==============  ============  ==============================================  ==================
Cell            Related pin   Side states                                     Default sense
==============  ============  ==============================================  ==================
sg13g2_inv_4    A             none                                            negative_unate
sg13g2_buf_8    A             none                                            positive_unate
sg13g2_nand3_1  A, B, C       the other inputs high                           negative_unate
sg13g2_a21oi_1  A1, A2        the other A input high, B1 low                  negative_unate
sg13g2_a21oi_1  B1            A1 A2 = 00, 01, 10                              negative_unate
sg13g2_mux2_1   A0, A1        S selecting the input, other data input 0 or 1  positive_unate
sg13g2_mux2_1   S             A0 A1 = 01 (positive), 10 (negative)            non_unate
sg13g2_xor2_1   A, B          other input 0 (positive) or 1 (negative)        non_unate
sg13g2_tiehi,   none          no timing arc, function 1 or 0, leakage only
sg13g2_tielo
==============  ============  ==============================================  ==================

All states of one related pin share one grid per output edge, so that the default can be taken point by point. At each grid point the default's delay is the largest delay over the states, and its transition is the largest transition over the states, which need not come from the same state. Our first build took the transition of the state with the largest delay. Where two states swap places between grid points that transition jumps, and no grid can interpolate it: the centre check missed by up to 28 times the bound on xor2_1 (0.16 ns against 0.72 ns at 5.1 ns input slew). The largest transition is continuous. Its bends, and those of the largest delay where one state overtakes another, are refined like any other figure, since refinement judges the default's two figures beside those of every state.

Internal power is written per state with the same ``when``, and the default group has none. A single-state arc has one unconditional internal_power group.

Decks
-----

The input is a straight ramp whose 20% to 80% time is the table's input transition (decks/arc.sp.tmpl). One ngspice process runs every point of a refinement round for every side state of an edge. It steps the load, the ramp and the side-input sources with ``alter`` between transients, because starting ngspice and loading the PSP models costs as much as several transients. Each transient runs for the ramp plus twice the settling time of the slowest state, interpolated in load between two calibration runs at the smallest slew. Those runs use a 100 ns window, since a nand3_1 with 600 fF at the smallest slew takes more than 8 ns to settle.

Internal energy comes from the same ramp into the same load (decks/energy.sp.tmpl). The energy of an edge is the mean of the charge that VDD gives and the charge that VSS takes, times VDD, less the leakage of the state it ends in and half the load's C·VDD². The input couples to both rails, and the mean shares that charge fairly between the two edges. The load's share is measured rather than written as C·VDD²/2: a zero-volt source in series with the load carries its charge, which is integrated over the same time points as the rails' charges and counted at VDD/2. Once the output has settled that is C·VDD²/2, and the integration error of the load current cancels. This matters at heavy loads, where the supply gives some 250 times the internal energy (a21oi_1 B1 at typ into 559 fF), so an error of 2.5e-4 in what it gives is 6% of the internal energy. Each energy transient runs for the ramp plus eight times the settling time. For inv_4 at slow, 1.719 ns and 74.2 fF the energy has settled well before then (9.087 fJ with 300 ps after the ramp, 9.078 fJ with 20 ns). Some arcs with a falling output do not settle (a21oi_1 A1->Y, A2->Y and xor2_1). In a21oi_1 the node between the A1/A2 and B1 pull-ups floats and drains for nanoseconds, so A1->Y at slow, 236 ps and 7.62 fF gives 2.78 fJ with 500 ps, 2.95 fJ with 2 ns and 3.18 fJ with 50 ns. These figures come from single runs of the energy deck at each window, at commit 36f15f0, and tests/test_characterise_ngspice.py holds both cases against a window 20 ns longer. Our tables hold the energy within the window, which check tables measures with the same windows, and the dependence stands in signoff/pending.

Pin capacitance is the charge that the pin's source gives over the swing, measured in every state of the other inputs. rise_capacitance and fall_capacitance hold the first side state that lets the pin switch the output, and rise_capacitance_range and fall_capacitance_range run from the least value over every state to the largest over the switching states. A receiver whose output holds still draws much less than one that switches (mux2_1 A1 at typ, about 2.5 fF against 4.1 fF), and OpenSTA's min analysis takes the range's least value. Leakage is the supply current in every input state. It leaves out the gate current of the inputs (a listed miss).

Grids
-----

Each table starts from the kit's index of that arc, and both indexes are extended to at least 6 ns and 600 fF. On the slow corner a nand3_1 on 2 mm gives a 5.15 ns sink slew where the kit stops at 2.5 ns and 300 fF, and OpenSTA's straight-line extension past the last two points was 18% off there (design review W3). The largest net of netbench is 102 fF before its pins, so these ranges cover our own nets.

The grid is then refined by midpoints. A round simulates the midpoint of every interval of one index at every value of the other, and inserts the midpoints where linear interpolation misses the simulation by more than 0.3 of the bound of max(5%, 2 ps). The error at a cell centre is roughly the sum of the two axes' errors, so each axis gets well under half the bound. Refinement stops when no midpoint misses, after five rounds, or at 24 values an index.

The energy tables of a related pin have a grid of their own, shared by both output edges and every side state, since they come from other runs than the delays. It starts from the same extended index and is refined by the same rule against 0.3 of 5% of the energy, with no absolute floor. Energy is far from linear between the kit's index values: on the starting grid alone, which our first libraries kept, 24 of the 40 energy tables at typ missed 5% at one of five unseen points (inv_4 rise_power at slow, 1.719 ns and 74.2 fF, by 9.05%), in ``make check-tables`` on the libraries of 166ca01 with the check of 36f15f0.

Libraries in the repository
---------------------------

``make lib`` characterises every cell at every corner, checks each table at the centre of every grid cell it has, and copies the libraries, their record of simulated points and the check reports into liberty/ and reports/. Characterisation and the centre checks of the libraries of f047ead took 49 minutes on eight cores with the three corners side by side, several hours of processor time, so CI does not run it. CI characterises one cell per corner afresh (xor2_1 at typ, nand3_1 at slow and inv_4 at fast, ``make lib-sample``), and signoff's ``[[rebuilt]]`` entries compare those with liberty/sample/, which ``make lib`` writes from the committed libraries with ``werom views --sample``. CI also checks every written delay, slew and energy table at six unseen points (``werom check tables --points fixed``): the centres of its first and last grid cell, of the two other corner cells, of one cell in the middle and of the middle input transition's cell in the last load interval. The last cell lies in the extension on both axes. Every check of the tables also judges the named points of tests/cases/energy_unseen.csv, where earlier libraries were found to miss.

The check judges delays and slews with the characterisation's own arc deck, and energy with the energy deck run tighter, at reltol 1e-5 and a largest step of a 200th of the transient. That run counts as converged only where the same deck at reltol 1e-6 with half the step moves the energy by less than 0.5%, and the check fails at any point where it moves more. Its windows are those of characterisation.

Each committed library has a stamps file beside it with a digest per cell of everything the cell was built from: its description in cells.py, its extracted netlist, the characterisation code and deck templates, the kit's model files and Liberty of the corner, and the ngspice version. ``werom check stamps`` recomputes the digests in CI and fails when one no longer matches, so a change that would alter a cell the sample does not cover cannot pass with the old tables.

The Verilog view of each cell is written from the typical library by ``werom views --verilog``. Its specify block has one conditional path per side state and an ``ifnone`` path for the default, each taken from the tables at the kit's third slew and third load.

Measured
--------

The committed libraries (commit f047ead) come from three ``werom characterise`` runs of three workers each, side by side on one machine of eight cores, from the tree of 4c5e3df. They took 1050 s (slow), 1117 s (typ) and 1178 s (fast). Their delay, slew, pin capacitance and leakage values equal those of the libraries of 0e46831 digit for digit, so only the energy tables changed. The energy runs take about as long as the timing runs of a cell (xor2_1 at typ: 414 s against 342 s of worker time). In .ci/run on a clean clone of 1a5a7e6 on two cores the three one-cell samples that CI builds took 508 s, 168 s and 105 s (xor2_1 at typ, nand3_1 at slow, inv_4 at fast), the whole liberty stage 782 s, and check tables at the fixed points about 110 s a corner. reports/drivers.txt gives the grids, the worst error at an unseen point and the kit median for every cell and corner. At the centre of every grid cell each delay and slew table lies within 55% of its bound and each energy table within 55% of its bound against the converged reference (reports/tables_CORNER.txt, made at a84cb75 on the libraries of f047ead). At the five heavy-load points of tests/cases/energy_unseen.csv the tables lie within 0.21%.

Signoff's kit medians (typ 3.20%, slow 2.79%, fast 3.19%, from signoff run in .ci/run at e80ec91 and at 2b1bf9d, and from signoff run at f047ead) do not move with the extension. We derived copies of the three libraries of 2d075a1 with every index value past the kit's last one removed and ran ``signoff run --only reference`` on them beside the libraries themselves. The medians agree to every printed digit, and the comparison files (build/signoff/NAME/models/reference.CORNER.csv) hold the same rows in both runs, 11375 at typ. The comparison is made at our own grid points inside the kit's range, whose values are the same simulations in both libraries, so the extension adds nothing to it. The extension is judged by our own check at the centres, which includes the last interval of each axis.

Three figures miss our own bounds. The fall_capacitance of a21oi_1 pin A1 at typ is 2.05% above check power's second run against its 2% bound (make check-power in .ci/run). With A2 high, the node between the A1/A2 and B1 pull-ups floats after A1 rises and drains over nanoseconds, so the pin's charge depends on its history, and characterisation starts each edge from a DC point where the check runs one pulse. The same node makes the energy of A1->Y and A2->Y with a falling output depend on the window (Decks). Leakage counts the supply current only. All three stand in signoff/pending.
