Design review
=============

The plan went through a review before design work, in which each finding was worked from the requirements and the plan alone and came with a failing case. A second round of cases arrived later from a reading of the plan and the specification. Both are kept here with the fix we made and the test or run that covers it. Where the covering work belongs to a later part of the project, the row names that part, and the part stands in signoff/pending until it is built.

Severity is high where the fault would ship a wrong model or a wrong figure without any check failing, and medium where it costs time or precision.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 4-node RC line asked for n = 4 leaves a vector of norm 1e-35 and a cosine of 1e-35, which the plain process calls a serious breakdown or turns into a pole near +3.6e16/ps. A 100-segment line stops at step 18 although order 17 already matches.
     - high
     - The vectors are normalised and biorthogonalised again at each step, and the three ends are told apart: exact (a vector keeps less than 1e-10 of its norm), converged (small cosine and agreement with the previous order to 1e-6), and serious breakdown, which is an error naming the step.
     - tests/test_lanczos.py: four-node line at n = 6 ends exact at order 4, and the 100-segment line at n = 30 ends without a breakdown and matches direct solves to 1e-10.
   * - R2
     - A lumped net gives T = [0]. Dropping the zero eigenvalue leaves H = 0 and loses the driver node's capacitance from the driving-point function, and round-off can turn it into a pole near +4.5e15/ps.
     - high
     - An eigenvalue with \|λ\| ≤ 1e-12·\|T\| is a pole at infinity and its weight a direct term D. Lumped nets are written as H = 1 and one capacitor without a Lanczos run.
     - tests/test_pade.py (direct term and its threshold on both sides), tests/test_reduce.py (one-node and two-node nets against the total and the driver-node capacitance).
   * - R3
     - Reducing Ŷ from the start vector A·r at s0 > 0 gives (Y(s) − Y(s0))/(s − s0), half the true Ŷ for R = C = 1 and s0 = 1.
     - high
     - Superseded by case S2 below: we reduce Ŷ = (Y − Y(0))/s at every s0 with its own start vector, which is right at every s0.
     - tests/test_reduce.py: Ŷ at s0 = 0 and s0 = 1 against direct solves of (G + sC).
   * - R4
     - A marginal pole −5e-7 + 1i/ps reflected naively lands at +5e-7 + 1i. Algorithm 2 as written rechecked only the other poles, and a pole with Re p = 0 was never moved.
     - high
     - Re p ≥ 0 is unstable. The prescription is −max(\|Re p\|, 1e-4·\|p\|) + i·Im p. Every pole is checked again after the update, the prescribed ones included, and a written pole must have Re p ≤ −0.5e-4·\|p\|.
     - tests/test_partial_pade.py: pole on the axis, marginal pair, unstable pair. werom check steps on the RLC wire case, whose moved poles the planted fault keep_rhp_pole leaves unstable. The PEEC-like case fails its update and stands in pending (werom:miss:steps:peec).
   * - R5
     - The moment check as planned could not fail. On a 200-segment line a model with its fastest pole moved by 43% matched every explicit moment to 3e-18.
     - high
     - Three parts: the Lanczos relations, the structure of the update, and explicit moments only while the fastest kept pole still weighs in.
     - tests/test_moments.py (each part, a wrong T, an order n − 1 model), tests/test_paper_circuit.py (the order-1 pole of the section 2.4 circuit is reflected, m0 is kept and m1 turns into −m1).
   * - R6
     - The update allowed condition numbers to 1e12 but asked x to be real to 1e-10, so systems between 1e6 and 1e12 were allowed by one limit and refused by another.
     - medium
     - Conjugate pairs are solved in real 2×2 form, so x is real by construction. Rows are scaled to unit norm and one condition limit of 1e7 holds.
     - tests/test_partial_pade.py: near-axis pair, and a system found by bisection just over and just under the limit.
   * - R7
     - Magic's .res.ext node capacitances hold only the coupling part, about 0.59 of OpenRCX's total on the probe's nets.
     - high
     - Capacitance comes from the .ext file alone: the node record with its merge adjustments, and every cap record with one end on the net. The .res.ext file gives only the resistor network. In extresist's black-box mode, which our hierarchical layout needs, the .res.ext node capacitances are a few attofarads a net, so the grounded part is spread by wire length instead (doc/layout.rst).
     - werom check extraction in CI: every net of netbench within 0.1% of substrate plus coupling of the .ext file, recomputed apart from the writer, and the OpenRCX report (reports/extraction_netbench.txt). tests/test_extract.py and tests/test_check_extraction.py: hand-made cases, 0.09% and 0.11% on both sides, garbled inputs.
   * - R8
     - One effective capacitance and a straight ramp give a sink slew 23% to 27% fast on a 1 mm Metal2 net driven by sg13g2_inv_4.
     - high
     - A Thevenin driver fitted at two effective capacitances drives the full reduced Ŷ.
     - The SDF part (werom:unbuilt:sdf). The 1 mm net is already in the embedded sample.
   * - R9
     - Characterisation and sign-off were planned at 45 minutes of CI and came to 58.
     - medium
     - One ngspice process per table, transient windows sized from the slew and load, stage times measured on two cores and printed by CI.
     - .ci/run prints each stage's time; the figures of each landing are in its closing note.
   * - R10
     - The layout stage was sized from a design whose filler and decap cells made most of Magic's work.
     - medium
     - netbench has no filler, decap or metal fill, and werom check layout fails on any physical-only component. Vias are flattened on reading, which took Magic from 20,009 subcells to 93.
     - The layout stage of .ci/run, timed on two cores (1 min 49 s for flow, Magic and werom extract with taskset -c 4,5), and tests/test_check_layout.py (filler and antenna components fail).
   * - R11
     - Uniform RC lines converge near order 18 in double precision, so equal-order comparisons at orders 60 and 80 cannot run on RC nets.
     - medium
     - High orders only on the RLC cases. RC comparisons go up to the converged order, which the study's tables state.
     - reports/rlc_cases.txt states the order reached per function (orders 30, 60 and 80 on the RLC cases), and the step comparison runs RC nets at order 8. tests/test_lanczos.py shows the early exact end on RC lines. reports/study.md gives the order reached per case and method: RC lines stop at 16 to 17 when asked for 24, and the RLC cases run to 40, 60 and 80.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - No check held the Liberty tables to 5% or 2 ps at points the fit never saw. A 7 ps miss midway between grid points could ship while the kit median stays under 10%.
     - high
     - werom check tables simulates the centre of every grid cell of every written table in ngspice and fails on the worst error over max(5%, 2 ps). The characterisation adds grid points where the interpolation between points needs them.
     - tests/test_check_tables.py, and the check's run in CI.
   * - S2
     - At s0 > 0 the plan reduced Y itself, which has no term in s. A driver-node capacitor alone gives a false unstable pole at order 1 and a defective double eigenvalue at order 2.
     - high
     - Ŷ = (Y − Y(0))/s is reduced at every s0 with the start vector −(G + s0·C)^-1·C·G^-1·b, so the driver-node capacitance becomes the direct term, and Y(0) is kept as a conductance.
     - tests/test_reduce.py: capacitor alone at s0 = 1 gives the direct term and no pole, and Ŷ against direct solves at s0 = 0 and s0 = 1.
   * - S3
     - Reflecting a pole pair can create a right-half-plane zero (T = [[1,−6,0],[1,−1.6,3.48],[0,1,−2.3]] gets a zero near +9) that nothing checked.
     - high
     - After each update of a driving-point function its zeros are recomputed, any right-half-plane zero is prescribed too, and the update is redone.
     - tests/test_partial_pade.py: the case itself, with the zero moved in a second round, and a transfer function that keeps its zero.
   * - S4
     - The projected relations do not show that V and W span the Krylov spaces. Wrong second vectors passed parts 1 and 2, and part 3 compared only m0 and m1.
     - high
     - Part 1 also checks the full recurrences A·V(n−1) = V·T(:, 1..n−1) and its transpose for W to 1e-10, and that v1 and w1 are parallel to r and l.
     - tests/test_moments.py: the case itself, and a start vector that is not parallel.
   * - S5
     - A symmetric two-sink net has w^T v = 0 at step 3 although its order-2 model is exact, and the plan called it a serious breakdown.
     - high
     - On a small cosine the model is compared with direct solves of the full function over the band, and reported exact when they agree to 1e-9.
     - tests/test_lanczos.py: the case itself, the same with a wrong reference (still a breakdown), and without one.

Second round of the plan
------------------------

werom was run on nets it had never seen (random RC trees of 20 to 2000 nodes, lines of 1e3 to 3e5 nodes and the OpenRCX SPEF of the flow's gcd), and a fresh reviewer worked the changed plan with a numpy implementation of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The order cap counted only finite poles, so a function whose T needs a row for a pole at infinity came out 5 to 550 times wrong with a false pole at +98.7, and was called exact. A sink on the driver node got no model.
     - high
     - The cap is the count of energy-storing unknowns plus one, a model is exact only when the Exact test fires, and a sink on the driver node is H = 1. A run that reaches its cap puts its smallest eigenvalue at infinity.
     - tests/test_real_net_faults.py: the cap and one past on an RC and an RLC branch with a driver-node capacitance, the cap count, a sink on the driver node. tests/test_real_nets.py: every gcd net at orders 2, 6 and 12.
   * - V2
     - A relation bound measured from the products being checked could never fail, and an operator whose A^T multiplied and solved in the wrong order passed every part.
     - high
     - Relations at 1e-10 per pair, against the coefficients the process used, raised only to 100·eps times the LU's condition estimate and never above 1e-6. A separate probe of A against A^T on random vectors.
     - tests/test_real_net_faults.py: the swapped transpose fails part 1, the right one passes the probe, a 1e4-node line holds every relation under 1e-10. tests/test_moments.py: the R5 and S4 cases. tests/test_lanczos.py: the balanced tree of T2.
   * - V3
     - A net with one failed function still had its other sinks written, so a timer would have used its own default for the missing pair.
     - medium
     - The net is the unit of writing: a failed function leaves the whole net out of what is written and in the failures of models.json and the report, and the command exits nonzero.
     - tests/test_commands.py: a failing sink leaves its net out and names net and function, with one and two jobs. The timing views that must leave such a net out (SDF, Verilog, reduced SPEF) are not built yet (werom:unbuilt:sdf).
   * - V4
     - The speed target could not be met by the planned measures alone.
     - medium
     - The branch split cuts the solves per function, and the comparison with OpenSTA is to be made on equal terms.
     - make bench and reports/bench.txt: whole-process and warm-worker times beside OpenSTA on lines, trees and gcd. The targets are missed (werom:miss:speed:large-nets and werom:miss:speed:gcd in signoff/pending).

Review of the changed plan
--------------------------

The changes above went through the same kind of review again, working only from the requirements and doc/design.rst. Each case was worked with a short numpy script.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At order 1 with one pole moved only m0 is kept, yet the plan's text compared m0 and m1 always, so a correct update would fail.
     - medium
     - Explicit moments are compared only below 2n − m. The code already did so, and the text now says it.
     - tests/test_paper_circuit.py: the order-1 update keeps one moment and passes the check.
   * - T2
     - A balanced clock-like tree (trunk, three binary levels, two sections a branch) has cosines near 1e-11. The exhaustion test on the biorthogonalised vector never fired, an order-10 request shipped ghost poles, and the recurrence check missed 1e-10 on a model that matched the full function to 8e-13.
     - medium
     - Exhaustion is measured against orthonormal bases of V and W. The recurrence bound is the larger of 1e-10 and 100·eps/min \|cos\|, the round-off that rebiorthogonalisation leaves.
     - tests/test_lanczos.py: the balanced tree at n = 10 and 14 ends exact below order 10, matches direct solves to 1e-10 and passes the moment check. tests/test_reduce.py: a five-node tree whose full-size T had a defective zero eigenvalue now ends exact.
   * - T3
     - A nearly real unstable pair scaled as one complex row gives condition numbers of 2e8 at Im p/Re p = 1e-5, over the limit, while the result meets the eigenvalue test. In the same case a free pole can be reflected next to the moved pair, and the redo then has condition 4.7e8.
     - medium
     - The real and imaginary rows are scaled to unit norm each, as the code did. Reflected targets that fall next to each other are not spread yet.
     - The first part by tests/test_partial_pade.py. The clustering of targets stays open as werom:miss:update-target-cluster in signoff/pending.
   * - T4
     - The reflection −max(\|Re p\|, δ·\|p\|) of a near-axis pole lands a hair inside the marginal class, because the new pole is larger than the old. A marginal pole moved on request stayed marginal.
     - medium
     - The real part is raised to δ·\|Im p̂\|/√(1 − δ²) where needed, for both rules.
     - tests/test_pade.py: near-axis poles reflected by both rules are stable.

Review of the extraction plan
-----------------------------

doc/layout.rst changed the plan for the extraction: black-box extresist, capacitance from the .ext file alone, spread by wire length, and coupling placed by distance. A fresh review worked it from the requirements and that note only, with numpy scripts and the source of Magic's extresist.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - extresist leaves a straight run as one resistor. On c1_n2 (1344 µm, 591 Ω, one resistor) the length spread gives a single pi section, 9.9% fast on the pin-to-pin delay against a 200-section line, and all coupling of the c3_n2 and c4_n2 pair lands on one end node of each, +14.6% and −13.8%. Every check compares against the same SPEF, so none fails.
     - high
     - Resistors longer than 50 µm are cut into equal pieces before capacitance and coupling are placed. The c3_n2 to c4_n2 coupling (15.1 fF) is now spread in 0.92 fF steps along the run.
     - tests/test_extract.py: a 120 µm resistor cut in three, the limit just met and just passed, the spread along a cut run. The delay of the written net against a distributed line is left to the step comparison (werom:unbuilt:check-steps).
   * - U2
     - A net that extresist leaves without a network would have no nodes, and a missing net could pass checks that loop over the SPEF only.
     - high
     - No net of netbench comes out without a network (werom extract reports the count). Both parts of werom check extraction loop over the union of the SPEF's nets and the .ext file's or routed netlist's, so a missing net fails. A net without a network is written lumped.
     - tests/test_check_extraction.py: a net on one side only fails, for capacitance and for pins.
   * - U3
     - The OpenRCX median is decided by tie nets, and the 27 nets over 2 fF already miss at 0.890. A reading error common to the writer and the 0.1% check passes both.
     - high
     - None to the gate, which stays the specification's median over every net. The miss stands in signoff/pending with both figures. The gap on long wires was then measured against a 2-D field solve of the kit's ITF stack, which agrees with Magic's rules within 1% to 3% and puts OpenRCX's 14% to 33% high, so OpenRCX is no independent check of the long wires either.
     - werom check extraction in CI, reports/extraction_netbench.txt, reports/wire_capacitance.txt and tests/test_fieldsolve.py.
   * - U4
     - In black-box mode a top-level port might get no node of its own, so the wire from the port to the first cell pin would be lost without any check failing (1 mm of Metal3 is about 440 Ω and 65 fF).
     - medium
     - On netbench every port has its own node at the die edge. werom extract now fails when a port has no node within 1 µm of its DEF pin.
     - tests/test_extract.py: a port at its pin, 1.1 µm and 1.2 µm away, and without a node.
   * - U5
     - extresist merges stubs under 1 Ω into their parent node and can move a pin onto another pin's node, leaving the second pin with no resistor.
     - medium
     - werom extract fails on any pin that no resistor reaches, naming it, so such a net cannot be written silently. No netbench net has it, and a 1 mΩ link between the two pins is not built.
     - tests/test_extract.py: a pin with no resistor fails.

Review of the reduction on real nets
------------------------------------

The changes for real nets (branch split, order cap, checked solves, round-off bounds, the pole at infinity at the cap, placement against \|T̂\|, relations per pair) went through a fresh review that saw only the specification and doc/design.rst, with a numpy implementation of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - A start vector of the wrong function passes every part of the moment check. On a 9-node line with a spur at s0 = 0.1/ps, r taken from G + s0·C instead of G reduces (Y(s) − Y(s0))/(s − s0), and the model gives Ŷ(0) = 7.57 fF for a net of 18.9 fF.
     - high
     - m0 of the start vectors is anchored by another route before the process starts: Ŷ(s0) from Y itself, the total capacitance at s0 = 0, and H(0) = 1 of every sink of an RC net on the stored G. An Elmore anchor on m1 is not built.
     - tests/test_real_net_faults.py: the shifted start vector fails its anchor, the anchor holds on a good net at s0 = 0 and 0.1, a sink that does not settle at 1 fails. tests/test_real_nets.py: wide_range is now caught by the Yhat anchor (0.019% off).
   * - Y2
     - A far spurious pole (+4.9e8/ps) has a tiny eigenvalue, so the placement test against \|T̂\| passes even an update that moved nothing.
     - high
     - None needed in the code: Algorithm 2 adds any pole that fails the gate and does not sit at a target, so an update that moves nothing fails. The design note now says so.
     - tests/test_real_net_faults.py: an update forced to x = 0 fails, and the far pole moved by a real update lands in the stable class.
   * - Y3
     - The scaling refusal at eps times the conductance ratio over 1e-9 refused a 10 kΩ resistor feeding a 1 mΩ via, which double precision handles to 3e-11.
     - medium
     - The refusal moved to 1e-6, and H(0) = 1 of each RC sink is checked on the stored G to 1e-9.
     - tests/test_real_net_faults.py: the limit at a ratio of 4e9 and 5e9, and a 4 MΩ resistor feeding a 1 mΩ via, which passes the ratio and fails H(0).

Review of the driver libraries
------------------------------

The six-cell, three-corner characterisation (doc/characterisation.rst: side states, a default of the largest delay and transition, extended and refined grids, committed libraries with a sample rebuilt in CI) went through a fresh review that saw only the specification, the architecture and that note, and worked its cases in ngspice on the kit's extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - One pin capacitance, measured in a state where the output switches, overstates a receiver whose output holds. A nand3_1 at typ driving eight mux2_1 A1 pins, one of them selected, rises in 180.5 ps with transistor receivers and in 258.5 ps with 8 × 4.14 fF lumped (+43%). With the held value (2.49 fF) the lumped load gives 180.0 ps.
     - high
     - The pin's charge is measured in every state of the other inputs. rise_capacitance and fall_capacitance stay the switching value, and rise_capacitance_range and fall_capacitance_range run from the least value over every state to the largest over the switching states, so OpenSTA's min analysis uses the held load.
     - tests/test_characterise_views.py (ranges read back, a reversed or short range refused); the libraries of make lib; check power on the switching value
   * - Z2
     - With some side inputs tied, OpenSTA keeps the default arc of a pin whose other states are disabled by constants. a21oi_1 at typ with A1 tied low and B1 falling through a 2.5 ns ramp into 1 fF: the default gives 234.4 ps (state A1 A2 = 10) where the worst state that can occur gives 191.6 ps (+22%).
     - low
     - Every state that sensitises an arc has its own when group, so our OpenSTA timing scripts set sta_cond_default_arcs_enabled to 0. The default stays written for tools that ignore when.
     - the SDF and path checks, which are not built yet (signoff/pending)
   * - Z3
     - CI rebuilds one cell a corner, so a change that drops a21oi_1's A1 A2 = 10 state of B1 would pass every stage with the committed libraries unchanged.
     - medium
     - Every committed cell carries a stamp, a digest of its description, its extracted netlist, the characterisation code and deck templates, the kit's model files and Liberty of the corner, and the ngspice version. werom check stamps fails CI when a stamp no longer matches the tree. The sample stays fixed, because nothing that gates CI may be chosen by a commit.
     - tests/test_characterise_stamps.py (a changed netlist, corner, missing or extra cell); make check-stamps in CI
   * - Z4
     - Energy tables kept the starting grid, and no check looked between its points: slow inv_4 rise_power missed by 9.05% at 1.719 ns, 74.2 fF.
     - high
     - Energy grids are refined like timing grids and checked between points.
     - make check-tables with tests/cases/energy_unseen.csv
   * - Z5
     - At heavy loads the energy decks lost up to 7% of the internal energy to integration error; the check shared it.
     - high
     - The load's measured charge is subtracted, and check tables uses a converged run.
     - make check-tables; tests/test_characterise_ngspice.py

Third round, on the wire-timing stage
-------------------------------------

The findings of the third round of the plan review (W1 to W5) and where each stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - One slew per sink pin served both analyses, so a nand3_1 at slow whose sink falls in 0.303 ns through A and 0.602 ns through C made the next inv_4 101 ps off in one analysis.
     - high
     - The Tcl file carries -min and -max slews per sink pin and edge, the least and largest over the driver's arcs, beside the SDF's min:typ:max delays. werom check sdf reads both back through OpenSTA and holds the min and the max that OpenSTA uses to the transistor run.
     - tests/test_check_sdf.py (min and max each held to the run, a late max and an early min fail); tests/test_sdf.py (OpenSTA uses exactly the written delays and slews). The hold path belongs to werom check paths, which is not built (signoff/pending).
   * - W2
     - A ramp of the same 50% time and slew stood in for the lopsided upstream waveform and made the next pin's slew 9.7% fast.
     - high
     - Each driver is fed the sink waveform that werom computed upstream, and the references of werom check sdf are transistor runs of whole chains from the primary inputs.
     - werom check sdf (five chains of netbench); tests/test_netrun.py (two stages measure the downstream net)
   * - W3
     - Long nets give slews and loads past the kit's index, where OpenSTA's straight-line extension was 18% off.
     - high
     - The libraries extend both indexes to 6 ns and 600 fF (doc/characterisation.rst), the centre check covers the extension, and werom check sdf fails on an assigned slew or a net load outside the written index.
     - reports/tables_CORNER.txt; tests/test_check_sdf.py (slews and loads just past each end of the index)
   * - W4
     - CCS output current tables had no accuracy gate, and a reference_time at the ramp's start would add 2.09 ns at a 2.5 ns slew unnoticed.
     - high
     - No CCS group is written until its gate is built.
     - the CCS issue (signoff/pending)
   * - W5
     - Current-source tables at 25 mV with an internal-node dimension on every arc would take about 170 minutes on two cores.
     - medium
     - Two-axis tables per stage, three axes only for mux2_1's select path and xor2_1 with the other input low, a non-uniform grid from −0.1 V to VDD + 0.1 V. The grid's error against 25 mV is at most 0.64% of the peak current. The capacitances come from small-signal runs, because the PSP operating-point capacitances are labelled by the model's own source and drain, which swap with the sign of vds. A corner of all six cells takes about 33 s on two cores.
     - reports/csm_grid.txt; tests/test_characterise_csm.py

Review of the wire-timing stage
-------------------------------

The wire-timing stage as built so far (doc/wire_timing.rst: current-source drivers, receivers at two capacitances stitched at the 50% point, SDF and Tcl, the check against transistor chains) went through a fresh review that saw only the specification, the architecture and that note, and ran transistor-level drivers in ngspice, so none of its errors come from our driver models. X3 is fixed in what werom writes, the other three findings stand open, and the SDF gate stays out of CI (werom:unbuilt:sdf in signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The early capacitance misses the receiver's Miller charge that arrives around its 50% point. A nand3_1 driving four inv_4 on 2 mm at typ, output falling: 284.5 ps with transistor receivers, 210.4 ps from the stitched model (−5.2 times the bound). The delay came out short in every case, so setup looks better than it is.
     - high
     - Not fixed. The fix proposed is to reduce each net with its sinks as ports and to integrate each receiver's own first stage from the current-source models with the driver, which needs the multiport reduction (werom:unbuilt:mpvl).
     - none yet; the cases go into the sample of werom check sdf
   * - X2
     - Two fixed capacitances put the late charge at the wrong time. An inv_4 driving eight inv_4 on 20 µm, each loaded with 50 fF, output falling: sink slew 71.0 ps with transistor receivers, 88.3 ps stitched (+4.9 times the bound); with 20 fF loads the sink shows an 80 ps shelf that the stitched waveform misses.
     - high
     - Not fixed; as X1.
     - none yet
   * - X3
     - A receiver whose side inputs are driven by logic can be blocked in one cycle and switching in the next, and the two states draw very different charge (nand3_1 A 4.30 fF against 1.82 fF after the middle of the swing). The SDF triple and the Tcl slews span only the driver's arcs, so the -min slew can be 12% slow and hold look better than it is.
     - medium
     - Each receiver pin is measured in every state its ties allow, and the design is timed twice, with the least charge of each receiver for the min of the triple and the -min slew and the largest for the max. The check's transistor chains still take one state a receiver, so a sample with free side inputs is not run yet.
     - tests/test_receivers_split.py (the states the ties allow); tests/test_check_sdf.py (the min of an entry from the least-charged run)
   * - X4
     - Each chain of the check runs one arc of each driver, but both the min and the max that OpenSTA reads back are held to it; a nand3_1 whose sink slew is 222.8 ps through A and 319.2 ps through C cannot meet both. The check also runs at typ only, and a nand3_1 on 400 µm that passes at typ misses at fast (11.23 ps against 8.91 ps).
     - medium
     - Not fixed. Each sampled entry is to be run for the arc and upstream waveform that set its min and again for its max, at every corner.
     - none yet
