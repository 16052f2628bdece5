# Reduction methods against ngspice

This study asks whether the reduction methods a timer could put behind a wire can be trusted on long and coupled nets. Every case is reduced by Elmore's single pole, AWE from explicit moments, one-sided Arnoldi on the tableau (the paper's equation 17), PRIMA, PVL, and PVL with the partial Padé update as werom runs it, all from the same G, C, b and output vectors (werom/study). Each sink's model is driven with ideal ramps, and its 50% delay and 20% to 80% slew are held to ngspice runs of the full linear network driven the same way.

Made by `werom study --out build --report reports/study.md` at commit 6dee8b9. The run took 90 s with 2 workers on 2 cores.

## What the numbers show

Elmore's single pole misses the delay by up to 321% (1.59 ps at a sink that ngspice puts 0.495 ps behind its driver) on the trees, and by up to 8.9% on the lines, 69.8% on the netbench nets and 106% on the RLC cases. AWE gives unstable models on the lines from n = 8, the trees from n = 2, the netbench nets from n = 2 and the RLC cases from n = 10, as the condition of its Hankel matrix passes 1e+16 (at a median n = 8 over the 23 cases where it does). Arnoldi on the tableau gives unstable models on the lines from n = 4, the trees from n = 2, the netbench nets from n = 2 and the RLC cases from n = 10. PVL alone gives unstable models on the trees from n = 2, the netbench nets from n = 2 and the RLC cases from n = 10. The update moves 227 poles in all, and gives no unstable model.

At its highest order, PRIMA is within 3.1e-04% on the lines (n = 16), 8.9e-03% on the trees (n = 16), 4.9e-04% on the netbench nets (n = 16) and 0.16% on the RLC cases (n = 80). At its highest order, PVL with the update is within 3.1e-04% on the lines (n = 16), 8.9e-03% on the trees (n = 16), 4.9e-04% on the netbench nets (n = 16) and 1.2% on the RLC cases (n = 40). PRIMA matches only n moments, so at n = 2 it still misses by 330207% (42.5 ps at a sink that ngspice puts 0.0129 ps behind its driver) on the trees.

AWE fails at n = 1 on c3_n2+c4_n2 (singular matrix). PRIMA fails at n = 1 on all 20 cases run there (the projected G + s0 C is singular). PVL fails at n = 1, 2, 4, 8 and 16 on c3_n2+c4_n2 (l^T r = 0, the function has no moment m0 to start from). PVL with the update fails at n = 60 and 80 on package and peec (the update system has condition number 1.86e+07 to 4.8e+09, at or over the limit 1e+07). PVL with the update fails at n = 1, 2, 4, 8 and 16 on c3_n2+c4_n2 (l^T r = 0, the function has no moment m0 to start from). The failures that only the pair shows are all on its crosstalk functions, whose m0 is zero at s0 = 0.

Grounding the coupling of the pair moves the victim's delay by up to +36% against an aggressor switching the same way and -21% against one switching the opposite way, and by +2.6% against a quiet neighbour held at 0 V by its driver.

## Cases

The lines are Metal2 at 0.2 µm width (0.44 Ω/µm from the kit's 88 mΩ/sq, and 71.4 aF/µm from reports/wire_capacitance.txt) in 1 µm sections, driven directly, with 3 fF at the far end. The trees come from our own generator with a fixed seed, with random segments on Metal2 to Metal5 and 2 fF at every sink. The netbench nets take their receiver pin capacitance as werom check steps does, from our Liberty or our own ngspice measurement. The RLC cases are those of tests/cases/rlc at their own s0 and up to their own order. The pair is c3_n2 and c4_n2 of netbench in one circuit, each with its own ideal driver, and beside it each net alone with its coupling grounded, as werom reduces it today.

| Case | Class | Unknowns | Sinks | s0 (1/ps) | Orders | Slews (ps) | Note |
|---|---|---|---|---|---|---|---|
| c0_n1 | netbench nets | 81 | 3 | 0 | 1, 2, 4, 8, 16 | 10, 60, 250 |  |
| c1_n1 | netbench nets | 169 | 8 | 0 | 1, 2, 4, 8, 16 | 10, 60, 250 |  |
| c1_n2 | netbench nets | 60 | 1 | 0 | 1, 2, 4, 8, 16 | 10, 60, 250 |  |
| c1_n5 | netbench nets | 70 | 1 | 0 | 1, 2, 4, 8, 16 | 10, 60, 250 |  |
| c2_n1 | netbench nets | 33 | 1 | 0 | 1, 2, 4, 8, 16 | 10, 60, 250 |  |
| c2_n4 | netbench nets | 99 | 4 | 0 | 1, 2, 4, 8, 16 | 10, 60, 250 |  |
| c3_n2 | netbench nets | 48 | 1 | 0 | 1, 2, 4, 8, 16 | 10, 60, 250 |  |
| c4_n2 | netbench nets | 50 | 1 | 0 | 1, 2, 4, 8, 16 | 10, 60, 250 |  |
| c3_n4 | netbench nets | 100 | 5 | 0 | 1, 2, 4, 8, 16 | 10, 60, 250 |  |
| line_0.1mm | lines | 102 | 1 | 0 | 1, 2, 4, 8, 16 | 10, 60, 250 | 100 sections |
| line_0.3mm | lines | 302 | 1 | 0 | 1, 2, 4, 8, 16 | 10, 60, 250 | 300 sections |
| line_1mm | lines | 1002 | 1 | 0 | 1, 2, 4, 8, 16 | 10, 60, 250 | 1000 sections |
| line_3mm | lines | 3002 | 1 | 0 | 1, 2, 4, 8, 16 | 10, 60, 250 | 3000 sections |
| tree_50 | trees | 52 | 3 | 0 | 1, 2, 4, 8, 16 | 10, 60, 250 | 50 nodes, 3 sinks |
| tree_120 | trees | 122 | 4 | 0 | 1, 2, 4, 8, 16 | 10, 60, 250 | 120 nodes, 4 sinks |
| tree_250 | trees | 252 | 6 | 0 | 1, 2, 4, 8, 16 | 10, 60, 250 | 250 nodes, 6 sinks |
| tree_500 | trees | 502 | 8 | 0 | 1, 2, 4, 8, 16 | 10, 60, 250 | 500 nodes, 8 sinks |
| peec | RLC cases | 427 | 2 | 0.00628319 | 10, 20, 30, 40, 60 | 100, 200, 400 | order 60 in the file, s0 0.00628319 /ps |
| package | RLC cases | 1957 | 2 | 0.0188496 | 10, 20, 30, 40, 60, 80 | 100, 200, 400 | order 80 in the file, s0 0.0188496 /ps |
| wire | RLC cases | 243 | 2 | 0.0125664 | 10, 20, 30 | 100, 200, 400 | order 30 in the file, s0 0.0125664 /ps |
| c3_n2+c4_n2 | pair | 98 | 2 | 0 | 1, 2, 4, 8, 16 | 10, 60, 250 | both nets, each with its own driver |
| c3_n2 grounded | pair | 48 | 1 | 0 | 1, 2, 4, 8, 16 | 10, 60, 250 | coupling grounded, as werom reduces it |
| c4_n2 grounded | pair | 50 | 1 | 0 | 1, 2, 4, 8, 16 | 10, 60, 250 | coupling grounded, as werom reduces it |

| Receiver pin | fF | Source |
|---|---|---|
| sg13g2_a21oi_1/A1 | 3.124 | our ngspice |
| sg13g2_a21oi_1/A2 | 2.998 | our ngspice |
| sg13g2_a21oi_1/B1 | 3.247 | our ngspice |
| sg13g2_buf_8/A | 9.185 | our Liberty |
| sg13g2_inv_4/A | 12.216 | our Liberty |
| sg13g2_mux2_1/A1 | 4.134 | our ngspice |
| sg13g2_mux2_1/S | 5.218 | our ngspice |
| sg13g2_nand3_1/A | 3.284 | our ngspice |
| sg13g2_nand3_1/B | 3.174 | our ngspice |
| sg13g2_nand3_1/C | 2.969 | our ngspice |
| sg13g2_xor2_1/A | 4.925 | our ngspice |
| sg13g2_xor2_1/B | 4.640 | our ngspice |

## How the figures are measured

Delay runs from the input's 50% point to the sink's first 50% crossing, and slew from its first 20% to its first 80% crossing, both against the settled value of a DC solve. A model is measured in closed form by werom.response, and ngspice (one thread, reltol 1e-5, as werom check steps runs it) on the waveform it writes. Every model is held to a rising and a falling ngspice run at each slew. The network is linear, so the two differ only by ngspice's own step control, at most 6.4e-03 ps. An error is |model − ngspice| over the ngspice value, and a table gives the worst and the median over every sink, slew and edge of the class, with the worst delay error in ps beside them. Sinks that only see crosstalk (p02_n10 of the package) have no delay and are left out of the error tables.

A model with a pole in the closed right half-plane has no settled response, so it is counted as unstable and not measured. A zero counts as right-half-plane when Re z exceeds 1e-9 |z|, because zeros on the imaginary axis come out a hair either side. Moments are counted from m0 up, about the method's own expansion point, while each agrees to 1e-6 relative with the exact moment from direct solves of G + s0 C refined in long double. The count stops at 2n + 2, so a count equal to the number checked means every moment checked agrees. Arnoldi runs on the sparse tableau and every other method on the MNA of werom's assembly. Elmore always expands at s = 0, because its delay is the first moment at DC. Run times are the wall time of one call while the other workers run.

## Uniform RC lines

The plot of worst delay error against order is build/study/error_line.png. Asked for n = 24, PVL stops on line_3mm at n = 17 (exact), line_1mm at n = 17 (exact), line_0.3mm at n = 17 (exact) and line_0.1mm at n = 16 (exact), so the orders of the table stay below the point where a line has nothing more to give in double precision.

Worst and median delay error against ngspice in percent, and the worst in ps.

| Method | n = 1 | n = 2 | n = 4 | n = 8 | n = 16 |
|---|---|---|---|---|---|
| Elmore | 8.9 / 0.13 (9.9 ps) | 8.9 / 0.13 (9.9 ps) | 8.9 / 0.13 (9.9 ps) | 8.9 / 0.13 (9.9 ps) | 8.9 / 0.13 (9.9 ps) |
| AWE | 8.9 / 0.13 (9.9 ps) | 0.12 / 2.1e-04 (0.13 ps) | 2.5e-04 / 1.1e-05 (2.1e-04 ps) | unstable | unstable |
| Arnoldi (17), tableau | 41.1 / 37.1 (45.4 ps) | 3 / 8.4e-03 (3.3 ps) | 9.2e-03 / 3.5e-06 (1.3e-03 ps), 2 unstable | unstable | unstable |
| PRIMA (22) | failed | 6.9 / 0.055 (7.1 ps) | 6.1e-03 / 3.2e-05 (5.3e-03 ps) | 3.1e-04 / 1.1e-05 (2.3e-04 ps) | 3.1e-04 / 1.1e-05 (2.3e-04 ps) |
| PVL | 8.9 / 0.13 (9.9 ps) | 0.12 / 2.1e-04 (0.13 ps) | 2.5e-04 / 1.1e-05 (2.1e-04 ps) | 3.1e-04 / 1.1e-05 (2.3e-04 ps) | 3.1e-04 / 1.1e-05 (2.3e-04 ps) |
| PVL with partial Pade update | 8.9 / 0.13 (9.9 ps) | 0.12 / 2.1e-04 (0.13 ps) | 2.5e-04 / 1.1e-05 (2.1e-04 ps) | 3.1e-04 / 1.1e-05 (2.3e-04 ps) | 3.1e-04 / 1.1e-05 (2.3e-04 ps) |

Worst and median slew error in percent.

| Method | n = 1 | n = 2 | n = 4 | n = 8 | n = 16 |
|---|---|---|---|---|---|
| Elmore | 22.5 / 0.26 | 22.5 / 0.26 | 22.5 / 0.26 | 22.5 / 0.26 | 22.5 / 0.26 |
| AWE | 22.5 / 0.26 | 0.58 / 1.7e-04 | 6.6e-04 / 1.1e-05 | unstable | unstable |
| Arnoldi (17), tableau | 18.9 / 0.19 | 5.3 / 0.029 | 1.2e-03 / 1.8e-06, 2 unstable | unstable | unstable |
| PRIMA (22) | failed | 36.6 / 0.27 | 0.2 / 2.3e-07 | 3.1e-04 / 1.1e-05 | 2.8e-04 / 1.1e-05 |
| PVL | 22.5 / 0.26 | 0.58 / 1.7e-04 | 6.6e-04 / 1.1e-05 | 2.8e-04 / 1.1e-05 | 2.8e-04 / 1.1e-05 |
| PVL with partial Pade update | 22.5 / 0.26 | 0.58 / 1.7e-04 | 6.6e-04 / 1.1e-05 | 2.8e-04 / 1.1e-05 | 2.8e-04 / 1.1e-05 |

Unstable poles and right-half-plane zeros over the class's functions (poles / zeros).

| Method | n = 1 | n = 2 | n = 4 | n = 8 | n = 16 |
|---|---|---|---|---|---|
| Elmore | 0 / – | 0 / – | 0 / – | 0 / – | 0 / – |
| AWE | 0 / 0 | 0 / 4 | 0 / 12 | 8 / 21 | 22 / 35 |
| Arnoldi (17), tableau | 0 / 0 | 0 / 4 | 2 / 12 | 4 / 20 | 4 / 36 |
| PRIMA (22) | failed | 0 / 5 | 0 / 13 | 0 / 22 | 0 / 39 |
| PVL | 0 / 0 | 0 / 4 | 0 / 12 | 0 / 28 | 0 / 52 |
| PVL with partial Pade update | 0 / 0, 0 moved | 0 / 4, 0 moved | 0 / 12, 0 moved | 0 / 28, 0 moved | 0 / 52, 0 moved |

Moments matched, lowest to highest over the functions.

| Method | n = 1 | n = 2 | n = 4 | n = 8 | n = 16 |
|---|---|---|---|---|---|
| Elmore | 2 of 4 | 2 of 4 | 2 of 4 | 2 of 4 | 2 of 4 |
| AWE | 2 of 4 | 4 of 6 | 10 of 10 | 18 of 18 | 34 of 34 |
| Arnoldi (17), tableau | 1 of 4 | 2 of 6 | 4 of 10 | 18 of 18 | 34 of 34 |
| PRIMA (22) | – | 2 of 6 | 4 of 10 | 18 of 18 | 34 of 34 |
| PVL | 2 of 4 | 4 of 6 | 10 of 10 | 18 of 18 | 34 of 34 |
| PVL with partial Pade update | 2 of 4 | 4 of 6 | 10 of 10 | 18 of 18 | 34 of 34 |

Median run time of one call in ms.

| Method | n = 1 | n = 2 | n = 4 | n = 8 | n = 16 |
|---|---|---|---|---|---|
| Elmore | 1 | 0.96 | 0.89 | 0.91 | 0.94 |
| AWE | 1.7 | 1.9 | 2.2 | 3.2 | 5.3 |
| Arnoldi (17), tableau | 3 | 3 | 3.6 | 4.1 | 6.5 |
| PRIMA (22) | – | 2.6 | 3.1 | 3.6 | 5.9 |
| PVL | 3.2 | 2.9 | 3.5 | 6.5 | 13.8 |
| PVL with partial Pade update | 7 | 9.2 | 11.6 | 14.8 | 25.0 |

## Random RC trees

The plot of worst delay error against order is build/study/error_tree.png.

Worst and median delay error against ngspice in percent, and the worst in ps.

| Method | n = 1 | n = 2 | n = 4 | n = 8 | n = 16 |
|---|---|---|---|---|---|
| Elmore | 321 / 6.1 (41.7 ps) | 321 / 6.1 (41.7 ps) | 321 / 6.1 (41.7 ps) | 321 / 6.1 (41.7 ps) | 321 / 6.1 (41.7 ps) |
| AWE | 321 / 6.1 (41.7 ps) | 31.9 / 0.039 (2.5 ps), 1 unstable | 1.7 / 4.7e-05 (0.021 ps), 4 unstable | 4.4e-05 / 1.8e-05 (3.3e-06 ps), 20 unstable | unstable |
| Arnoldi (17), tableau | 1081963 / 50.3 (139 ps) | 34770 / 3.7 (21.0 ps), 7 unstable | unstable | 1.9e-03 / 3.1e-05 (7.5e-05 ps), 17 unstable | 1.9e-03 / 1.7e-05 (7.5e-05 ps), 14 unstable |
| PRIMA (22) | failed | 330207 / 20.6 (69.9 ps) | 382 / 7.1e-03 (0.26 ps) | 2.8 / 4.3e-05 (0.024 ps) | 8.9e-03 / 4.6e-05 (5.2e-04 ps) |
| PVL | 321 / 6.1 (41.7 ps) | 31.9 / 0.039 (2.5 ps), 1 unstable | 1.7 / 7.7e-05 (0.021 ps), 1 unstable | 8.9e-03 / 5.3e-05 (5.2e-04 ps), 3 unstable | 8.9e-03 / 4.6e-05 (5.2e-04 ps), 2 unstable |
| PVL with partial Pade update | 321 / 6.1 (41.7 ps) | 31.9 / 0.082 (2.5 ps) | 1.7 / 1.0e-04 (0.021 ps) | 8.9e-03 / 4.6e-05 (5.2e-04 ps) | 8.9e-03 / 4.6e-05 (5.2e-04 ps) |

Worst and median slew error in percent.

| Method | n = 1 | n = 2 | n = 4 | n = 8 | n = 16 |
|---|---|---|---|---|---|
| Elmore | 125 / 1.7 | 125 / 1.7 | 125 / 1.7 | 125 / 1.7 | 125 / 1.7 |
| AWE | 125 / 1.7 | 9.8 / 0.028, 1 unstable | 0.49 / 8.9e-05, 4 unstable | 6.1e-04 / 5.3e-06, 20 unstable | unstable |
| Arnoldi (17), tableau | 2064 / 16.6 | 36.8 / 2, 7 unstable | unstable | 1.5e-04 / 4.0e-06, 17 unstable | 1.5e-04 / 8.7e-07, 14 unstable |
| PRIMA (22) | failed | 488 / 13.4 | 18.2 / 9.1e-03 | 0.092 / 1.9e-05 | 5.6e-03 / 1.6e-05 |
| PVL | 125 / 1.7 | 9.8 / 0.028, 1 unstable | 0.49 / 4.2e-05, 1 unstable | 9.1e-03 / 1.5e-05, 3 unstable | 5.6e-03 / 1.7e-05, 2 unstable |
| PVL with partial Pade update | 125 / 1.7 | 9.8 / 0.051 | 0.49 / 4.8e-05 | 9.1e-03 / 1.6e-05 | 5.6e-03 / 1.6e-05 |

Unstable poles and right-half-plane zeros over the class's functions (poles / zeros).

| Method | n = 1 | n = 2 | n = 4 | n = 8 | n = 16 |
|---|---|---|---|---|---|
| Elmore | 0 / – | 0 / – | 0 / – | 0 / – | 0 / – |
| AWE | 0 / 0 | 1 / 7 | 5 / 32 | 41 / 77 | 125 / 162 |
| Arnoldi (17), tableau | 0 / 0 | 7 / 6 | 21 / 28 | 17 / 55 | 14 / 104 |
| PRIMA (22) | failed | 0 / 17 | 0 / 40 | 0 / 69 | 0 / 114 |
| PVL | 0 / 0 | 1 / 6 | 1 / 27 | 3 / 69 | 2 / 127 |
| PVL with partial Pade update | 0 / 0, 0 moved | 0 / 6, 1 moved | 0 / 26, 1 moved | 0 / 66, 3 moved | 0 / 125, 2 moved |

Moments matched, lowest to highest over the functions.

| Method | n = 1 | n = 2 | n = 4 | n = 8 | n = 16 |
|---|---|---|---|---|---|
| Elmore | 2–4 of 4 | 2–4 of 4 | 2–4 of 4 | 2–4 of 4 | 2–4 of 4 |
| AWE | 2–4 of 4 | 3–6 of 6 | 3–10 of 10 | 3–18 of 18 | 3–34 of 34 |
| Arnoldi (17), tableau | 1 of 4 | 2 of 6 | 3–4 of 10 | 3–18 of 18 | 3–34 of 34 |
| PRIMA (22) | – | 2 of 6 | 3–4 of 10 | 3–18 of 18 | 3–34 of 34 |
| PVL | 2–4 of 4 | 4–6 of 6 | 4–10 of 10 | 4–18 of 18 | 4–34 of 34 |
| PVL with partial Pade update | 2–4 of 4 | 3–6 of 6 | 4–10 of 10 | 4–18 of 18 | 4–34 of 34 |

Median run time of one call in ms.

| Method | n = 1 | n = 2 | n = 4 | n = 8 | n = 16 |
|---|---|---|---|---|---|
| Elmore | 0.79 | 0.68 | 0.7 | 0.66 | 0.65 |
| AWE | 1.3 | 1.4 | 1.7 | 2.2 | 3.4 |
| Arnoldi (17), tableau | 2.2 | 2.1 | 2.6 | 3.5 | 6.1 |
| PRIMA (22) | – | 2.1 | 2.3 | 2.7 | 4 |
| PVL | 2.2 | 2.3 | 2.8 | 4.2 | 9.1 |
| PVL with partial Pade update | 4.7 | 7.3 | 8.2 | 10.5 | 16.4 |

## Netbench sample nets

The plot of worst delay error against order is build/study/error_netbench.png.

Worst and median delay error against ngspice in percent, and the worst in ps.

| Method | n = 1 | n = 2 | n = 4 | n = 8 | n = 16 |
|---|---|---|---|---|---|
| Elmore | 69.8 / 0.6 (3 ps) | 69.8 / 0.6 (3 ps) | 69.8 / 0.6 (3 ps) | 69.8 / 0.6 (3 ps) | 69.8 / 0.6 (3 ps) |
| AWE | 69.8 / 0.6 (3 ps) | 1.2 / 6.3e-04 (0.12 ps), 2 unstable | 1.4e-03 / 1.9e-05 (1.2e-04 ps), 5 unstable | unstable | unstable |
| Arnoldi (17), tableau | 183 / 48.2 (25.5 ps) | unstable | 1.7e-05 / 1.7e-06 (8.6e-08 ps), 24 unstable | 4.6e-04 / 1.0e-05 (5.8e-05 ps), 11 unstable | 1.7e-04 / 3.5e-05 (5.9e-05 ps), 23 unstable |
| PRIMA (22) | failed | 39.2 / 0.56 (2.7 ps) | 0.1 / 6.7e-05 (9.8e-03 ps) | 4.7e-04 / 1.7e-05 (5.9e-05 ps) | 4.9e-04 / 1.7e-05 (5.9e-05 ps) |
| PVL | 69.8 / 0.6 (3 ps) | 1.2 / 6.3e-04 (0.12 ps), 2 unstable | 1.4e-03 / 1.9e-05 (1.2e-04 ps), 5 unstable | 4.9e-04 / 1.6e-05 (5.9e-05 ps), 1 unstable | 4.9e-04 / 1.5e-05 (5.9e-05 ps), 2 unstable |
| PVL with partial Pade update | 69.8 / 0.6 (3 ps) | 2.1 / 8.6e-04 (0.28 ps) | 6.2e-03 / 1.9e-05 (6.1e-04 ps) | 4.9e-04 / 1.7e-05 (5.9e-05 ps) | 4.9e-04 / 1.7e-05 (5.9e-05 ps) |

Worst and median slew error in percent.

| Method | n = 1 | n = 2 | n = 4 | n = 8 | n = 16 |
|---|---|---|---|---|---|
| Elmore | 21.7 / 0.82 | 21.7 / 0.82 | 21.7 / 0.82 | 21.7 / 0.82 | 21.7 / 0.82 |
| AWE | 21.7 / 0.82 | 1.2 / 5.4e-04, 2 unstable | 0.06 / 1.2e-05, 5 unstable | unstable | unstable |
| Arnoldi (17), tableau | 45.7 / 1.2 | unstable | 1.7e-06 / 4.3e-08, 24 unstable | 1.7e-04 / 4.1e-06, 11 unstable | 2.0e-04 / 1.2e-05, 23 unstable |
| PRIMA (22) | failed | 30.9 / 0.84 | 0.58 / 4.1e-05 | 5.7e-04 / 4.8e-06 | 3.7e-04 / 9.9e-06 |
| PVL | 21.7 / 0.82 | 1.2 / 5.4e-04, 2 unstable | 0.06 / 1.2e-05, 5 unstable | 3.8e-04 / 1.0e-05, 1 unstable | 3.7e-04 / 9.9e-06, 2 unstable |
| PVL with partial Pade update | 21.7 / 0.82 | 1.7 / 1.6e-03 | 0.06 / 9.9e-06 | 3.8e-04 / 9.9e-06 | 3.7e-04 / 9.9e-06 |

Unstable poles and right-half-plane zeros over the class's functions (poles / zeros).

| Method | n = 1 | n = 2 | n = 4 | n = 8 | n = 16 |
|---|---|---|---|---|---|
| Elmore | 0 / – | 0 / – | 0 / – | 0 / – | 0 / – |
| AWE | 0 / 0 | 2 / 18 | 5 / 55 | 54 / 118 | 159 / 221 |
| Arnoldi (17), tableau | 0 / 0 | 25 / 18 | 24 / 51 | 11 / 90 | 26 / 162 |
| PRIMA (22) | failed | 0 / 28 | 0 / 64 | 0 / 100 | 0 / 168 |
| PVL | 0 / 0 | 2 / 18 | 5 / 55 | 1 / 99 | 2 / 160 |
| PVL with partial Pade update | 0 / 0, 0 moved | 0 / 16, 2 moved | 0 / 50, 5 moved | 0 / 99, 2 moved | 0 / 159, 2 moved |

Moments matched, lowest to highest over the functions.

| Method | n = 1 | n = 2 | n = 4 | n = 8 | n = 16 |
|---|---|---|---|---|---|
| Elmore | 2 of 4 | 2 of 4 | 2 of 4 | 2 of 4 | 2 of 4 |
| AWE | 2 of 4 | 4–6 of 6 | 9–10 of 10 | 17–18 of 18 | 19–34 of 34 |
| Arnoldi (17), tableau | 1 of 4 | 2 of 6 | 4–10 of 10 | 18 of 18 | 34 of 34 |
| PRIMA (22) | – | 2 of 6 | 4–10 of 10 | 18 of 18 | 34 of 34 |
| PVL | 2 of 4 | 4–6 of 6 | 9–10 of 10 | 18 of 18 | 24–34 of 34 |
| PVL with partial Pade update | 2 of 4 | 3–6 of 6 | 9–10 of 10 | 18 of 18 | 24–34 of 34 |

Median run time of one call in ms.

| Method | n = 1 | n = 2 | n = 4 | n = 8 | n = 16 |
|---|---|---|---|---|---|
| Elmore | 0.69 | 0.64 | 0.58 | 0.56 | 0.57 |
| AWE | 1.2 | 1.1 | 1.4 | 1.9 | 2.7 |
| Arnoldi (17), tableau | 1.4 | 1.7 | 2 | 2.5 | 3.9 |
| PRIMA (22) | – | 1.7 | 1.9 | 2.3 | 3.5 |
| PVL | 1.7 | 1.8 | 2.3 | 3.5 | 9.9 |
| PVL with partial Pade update | 3.9 | 6.1 | 6.6 | 9 | 15.3 |

## RLC cases

The plot of worst delay error against order is build/study/error_rlc.png. Not every case runs every order, so a column holds only the cases that reach it: n = 40 holds peec and package; n = 60 holds peec and package; n = 80 holds package. 6 of the ngspice edges (peec f16_12 and peec f8_14) cross 80% more than once because they ring about that level, so their slew depends on which peak first reaches it and moves far for a small change of waveform.

Worst and median delay error against ngspice in percent, and the worst in ps.

| Method | n = 10 | n = 20 | n = 30 | n = 40 | n = 60 | n = 80 |
|---|---|---|---|---|---|---|
| Elmore | 106 / 5.2 (114 ps) | 106 / 5.2 (114 ps) | 106 / 5.2 (114 ps) | 106 / 8.7 (114 ps) | 106 / 8.7 (114 ps) | 106 / 97.5 (28.6 ps) |
| AWE | unstable | unstable | unstable | unstable | unstable | unstable |
| Arnoldi (17), tableau | unstable | 7.8e-04 / 5.8e-05 (1.5e-03 ps), 3 unstable | unstable | unstable | unstable | unstable |
| PRIMA (22) | 3.9 / 0.22 (21.7 ps) | 3.1 / 0.26 (36.7 ps) | 0.87 / 0.11 (10.1 ps) | 0.85 / 0.23 (6.3 ps) | 0.82 / 0.21 (9.8 ps) | 0.16 / 0.13 (0.047 ps) |
| PVL | 3.0e-03 / 5.7e-05 (3.6e-03 ps), 3 unstable | unstable | unstable | unstable | unstable | unstable |
| PVL with partial Pade update | 2.8 / 0.13 (31.4 ps) | 1.2 / 0.19 (14.2 ps) | 0.99 / 0.029 (11.4 ps) | 1.2 / 0.28 (14.7 ps) | 0.36 / 0.32 (4.1 ps), 2 failed | failed |

Worst and median slew error in percent.

| Method | n = 10 | n = 20 | n = 30 | n = 40 | n = 60 | n = 80 |
|---|---|---|---|---|---|---|
| Elmore | 69.1 / 7.1 | 69.1 / 7.1 | 69.1 / 7.1 | 69.1 / 8.2 | 69.1 / 8.2 | 69.1 / 37.3 |
| AWE | unstable | unstable | unstable | unstable | unstable | unstable |
| Arnoldi (17), tableau | unstable | 1.0e-03 / 8.0e-05, 3 unstable | unstable | unstable | unstable | unstable |
| PRIMA (22) | 15.4 / 0.33 | 18.0 / 0.1 | 16.9 / 0.1 | 17.1 / 0.29 | 0.5 / 0.081 | 0.093 / 0.07 |
| PVL | 2.4e-04 / 8.0e-05, 3 unstable | unstable | unstable | unstable | unstable | unstable |
| PVL with partial Pade update | 12.8 / 0.13 | 17.8 / 0.041 | 1.1 / 0.018 | 2.5 / 0.15 | 17.6 / 0.34, 2 failed | failed |

Unstable poles and right-half-plane zeros over the class's functions (poles / zeros).

| Method | n = 10 | n = 20 | n = 30 | n = 40 | n = 60 | n = 80 |
|---|---|---|---|---|---|---|
| Elmore | 1 / – | 1 / – | 1 / – | 1 / – | 1 / – | 1 / – |
| AWE | 17 / 29 | 51 / 68 | 108 / 121 | 104 / 112 | 179 / 187 | 118 / 128 |
| Arnoldi (17), tableau | 16 / 30 | 30 / 56 | 24 / 80 | 24 / 52 | 16 / 72 | 32 / 35 |
| PRIMA (22) | 0 / 29 | 0 / 53 | 0 / 72 | 0 / 56 | 0 / 75 | 0 / 25 |
| PVL | 11 / 27 | 19 / 51 | 31 / 71 | 31 / 62 | 35 / 69 | 23 / 34 |
| PVL with partial Pade update | 0 / 27, 26 moved | 0 / 49, 36 moved | 0 / 69, 57 moved | 0 / 45, 63 moved | 0 / 39, 24 moved, 2 failed | failed |

Moments matched, lowest to highest over the functions.

| Method | n = 10 | n = 20 | n = 30 | n = 40 | n = 60 | n = 80 |
|---|---|---|---|---|---|---|
| Elmore | 2 of 4 | 2 of 4 | 2 of 4 | 2 of 4 | 2 of 4 | 2 of 4 |
| AWE | 20–22 of 22 | 22–42 of 42 | 31–62 of 62 | 48–76 of 82 | 0–3 of 122 | 0 of 162 |
| Arnoldi (17), tableau | 10–22 of 22 | 20–42 of 42 | 34–62 of 62 | 55–82 of 82 | 122 of 122 | 162 of 162 |
| PRIMA (22) | 10–22 of 22 | 20–42 of 42 | 35–62 of 62 | 67–82 of 82 | 122 of 122 | 22–42 of 162 |
| PVL | 20–22 of 22 | 42 of 42 | 62 of 62 | 82 of 82 | 122 of 122 | 162 of 162 |
| PVL with partial Pade update | 11–22 of 22 | 40–42 of 42 | 62 of 62 | 82 of 82 | 122 of 122 | – |

Median run time of one call in ms.

| Method | n = 10 | n = 20 | n = 30 | n = 40 | n = 60 | n = 80 |
|---|---|---|---|---|---|---|
| Elmore | 0.88 | 0.8 | 0.77 | 1.1 | 1.1 | 4.1 |
| AWE | 6.5 | 13.0 | 16.3 | 31.3 | 53.1 | 159 |
| Arnoldi (17), tableau | 11.5 | 16.2 | 22.0 | 40.2 | 53.1 | 168 |
| PRIMA (22) | 5.8 | 7.7 | 10.5 | 42.3 | 72.5 | 194 |
| PVL | 14.3 | 23.9 | 34.1 | 75.0 | 150 | 323 |
| PVL with partial Pade update | 36.6 | 49.9 | 76.0 | 180 | 297 | – |

## Coupled pair, each model against its own circuit

The plot of worst delay error against order is build/study/error_pair.png. Elmore's pole of a crosstalk function, whose m0 is zero, sits at s = 0 with a zero residue, so it counts as unstable in the pole table and adds nothing to a response.

Worst and median delay error against ngspice in percent, and the worst in ps.

| Method | n = 1 | n = 2 | n = 4 | n = 8 | n = 16 |
|---|---|---|---|---|---|
| Elmore | 36.1 / 11.4 (3.6 ps) | 36.1 / 11.4 (3.6 ps) | 36.1 / 11.4 (3.6 ps) | 36.1 / 11.4 (3.6 ps) | 36.1 / 11.4 (3.6 ps) |
| AWE | 8.7 / 0.49 (1 ps), 4 failed | 0.21 / 8.2e-04 (0.021 ps), 6 unstable | 0.014 / 9.9e-06 (1.7e-03 ps) | unstable | unstable |
| Arnoldi (17), tableau | 64.5 / 51.6 (10.5 ps) | unstable | 0.22 / 2.0e-04 (0.022 ps), 7 unstable | 2.8e-04 / 8.5e-06 (3.2e-05 ps), 6 unstable | 3.1e-04 / 1.1e-05 (3.8e-05 ps), 7 unstable |
| PRIMA (22) | failed | 11.0 / 0.5 (1.1 ps) | 0.37 / 1.7e-03 (0.056 ps) | 6.8e-04 / 1.0e-05 (6.8e-05 ps) | 4.0e-04 / 1.0e-05 (4.0e-05 ps) |
| PVL | 8.7 / 0.49 (1 ps), 4 failed | 0.21 / 8.2e-04 (0.021 ps), 2 unstable, 4 failed | 0.011 / 9.8e-06 (1.1e-03 ps), 4 failed | 3.1e-04 / 9.8e-06 (3.8e-05 ps), 4 failed | 2.8e-04 / 8.6e-06 (3.2e-05 ps), 1 unstable, 4 failed |
| PVL with partial Pade update | 8.7 / 0.49 (1 ps), 4 failed | 1.2 / 0.036 (0.15 ps), 4 failed | 0.011 / 9.8e-06 (1.1e-03 ps), 4 failed | 3.1e-04 / 9.8e-06 (3.8e-05 ps), 4 failed | 3.1e-04 / 9.8e-06 (3.8e-05 ps), 4 failed |

Worst and median slew error in percent.

| Method | n = 1 | n = 2 | n = 4 | n = 8 | n = 16 |
|---|---|---|---|---|---|
| Elmore | 37.4 / 0.54 | 37.4 / 0.54 | 37.4 / 0.54 | 37.4 / 0.54 | 37.4 / 0.54 |
| AWE | 16.0 / 0.72, 4 failed | 0.12 / 4.9e-04, 6 unstable | 5.0e-03 / 1.4e-05 | unstable | unstable |
| Arnoldi (17), tableau | 38.1 / 1.2 | unstable | 0.11 / 1.1e-03, 7 unstable | 5.4e-05 / 1.1e-05, 6 unstable | 3.7e-05 / 1.8e-05, 7 unstable |
| PRIMA (22) | failed | 42.4 / 1 | 0.16 / 2.8e-03 | 6.9e-05 / 1.2e-05 | 7.1e-05 / 1.2e-05 |
| PVL | 16.0 / 0.72, 4 failed | 0.12 / 4.9e-04, 2 unstable, 4 failed | 3.0e-04 / 1.3e-05, 4 failed | 7.1e-05 / 1.2e-05, 4 failed | 7.1e-05 / 1.1e-05, 1 unstable, 4 failed |
| PVL with partial Pade update | 16.0 / 0.72, 4 failed | 8 / 2.8e-03, 4 failed | 3.0e-04 / 1.3e-05, 4 failed | 7.1e-05 / 1.2e-05, 4 failed | 7.1e-05 / 1.2e-05, 4 failed |

Unstable poles and right-half-plane zeros over the class's functions (poles / zeros).

| Method | n = 1 | n = 2 | n = 4 | n = 8 | n = 16 |
|---|---|---|---|---|---|
| Elmore | 2 / – | 2 / – | 2 / – | 2 / – | 2 / – |
| AWE | 0 / 0, 2 failed | 2 / 5 | 0 / 13 | 13 / 29 | 35 / 52 |
| Arnoldi (17), tableau | 0 / 0 | 6 / 4 | 4 / 12 | 4 / 23 | 6 / 46 |
| PRIMA (22) | failed | 0 / 5 | 0 / 15 | 0 / 27 | 0 / 43 |
| PVL | 0 / 0, 2 failed | 2 / 4, 2 failed | 0 / 10, 2 failed | 0 / 18, 2 failed | 1 / 30, 2 failed |
| PVL with partial Pade update | 0 / 0, 0 moved, 2 failed | 0 / 3, 2 moved, 2 failed | 0 / 10, 0 moved, 2 failed | 0 / 18, 0 moved, 2 failed | 0 / 29, 1 moved, 2 failed |

Moments matched, lowest to highest over the functions.

| Method | n = 1 | n = 2 | n = 4 | n = 8 | n = 16 |
|---|---|---|---|---|---|
| Elmore | 0–2 of 4 | 0–2 of 4 | 0–2 of 4 | 0–2 of 4 | 0–2 of 4 |
| AWE | 2 of 4 | 4 of 6 | 9–10 of 10 | 17–18 of 18 | 33–34 of 34 |
| Arnoldi (17), tableau | 1 of 4 | 2 of 6 | 4 of 10 | 18 of 18 | 34 of 34 |
| PRIMA (22) | – | 2 of 6 | 4 of 10 | 18 of 18 | 34 of 34 |
| PVL | 2 of 4 | 4 of 6 | 9–10 of 10 | 18 of 18 | 30–34 of 34 |
| PVL with partial Pade update | 2 of 4 | 3–4 of 6 | 9–10 of 10 | 18 of 18 | 30–34 of 34 |

Median run time of one call in ms.

| Method | n = 1 | n = 2 | n = 4 | n = 8 | n = 16 |
|---|---|---|---|---|---|
| Elmore | 0.58 | 0.48 | 0.43 | 0.42 | 0.47 |
| AWE | 1.1 | 1.1 | 1.2 | 1.7 | 2.6 |
| Arnoldi (17), tableau | 1.8 | 1.9 | 2 | 3.1 | 5.2 |
| PRIMA (22) | – | 2 | 2 | 2.3 | 3.2 |
| PVL | 1.6 | 1.7 | 2.1 | 3.7 | 11.5 |
| PVL with partial Pade update | 3.1 | 4.7 | 5 | 7.5 | 15.4 |

## AWE's Hankel condition

The largest 2-norm condition number of the Hankel matrix that AWE solves, over each case's functions.

| Case | n = 1 | n = 2 | n = 4 | n = 8 | n = 10 | n = 16 | n = 20 | n = 30 | n = 40 | n = 60 | n = 80 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| c0_n1 | 1.0e+00 | 2.9e+03 | 7.4e+10 | 6.1e+23 |  | 3.7e+41 |  |  |  |  |  |
| c1_n1 | 1.0e+00 | 1.8e+04 | 4.2e+11 | 5.7e+23 |  | 2.8e+40 |  |  |  |  |  |
| c1_n2 | 1.0e+00 | 3.8e+03 | 8.2e+10 | 7.1e+23 |  | 8.1e+39 |  |  |  |  |  |
| c1_n5 | 1.0e+00 | 8.7e+03 | 7.3e+11 | 2.2e+26 |  | 1.6e+46 |  |  |  |  |  |
| c2_n1 | 1.0e+00 | 1.3e+03 | 8.7e+16 | 2.6e+20 |  | 5.9e+23 |  |  |  |  |  |
| c2_n4 | 1.0e+00 | 5.4e+03 | 3.8e+10 | 9.0e+22 |  | 7.4e+36 |  |  |  |  |  |
| c3_n2 | 1.0e+00 | 1.1e+03 | 8.8e+09 | 1.6e+21 |  | 5.4e+34 |  |  |  |  |  |
| c4_n2 | 1.0e+00 | 6.1e+02 | 1.8e+09 | 8.4e+19 |  | 4.6e+33 |  |  |  |  |  |
| c3_n4 | 1.0e+00 | 2.7e+02 | 1.8e+09 | 6.4e+20 |  | 4.2e+26 |  |  |  |  |  |
| line_0.1mm | 1.0e+00 | 1.1e+02 | 1.1e+11 | 1.1e+23 |  | 1.7e+32 |  |  |  |  |  |
| line_0.3mm | 1.0e+00 | 2.9e+01 | 4.4e+07 | 2.7e+15 |  | 1.3e+17 |  |  |  |  |  |
| line_1mm | 1.0e+00 | 1.2e+03 | 6.9e+09 | 8.1e+20 |  | 2.2e+36 |  |  |  |  |  |
| line_3mm | 1.0e+00 | 8.8e+04 | 4.2e+14 | 6.5e+29 |  | 2.1e+56 |  |  |  |  |  |
| tree_50 | 1.0e+00 | 8.5e+03 | 1.9e+13 | 1.7e+17 |  | 1.1e+22 |  |  |  |  |  |
| tree_120 | 1.0e+00 | 6.8e+11 | 2.6e+11 | 1.1e+22 |  | 1.3e+38 |  |  |  |  |  |
| tree_250 | 1.0e+00 | 1.5e+05 | 4.3e+12 | 2.6e+27 |  | 1.4e+51 |  |  |  |  |  |
| tree_500 | 1.0e+00 | 4.5e+12 | 1.4e+16 | 1.0e+35 |  | 1.9e+63 |  |  |  |  |  |
| peec |  |  |  |  | 3.5e+37 |  | 1.8e+70 | 5.2e+100 | 1.7e+129 | 1.6e+182 |  |
| package |  |  |  |  | 1.1e+26 |  | 2.6e+52 | 2.5e+76 | 3.7e+100 | 3.1e+142 | 2.2e+182 |
| wire |  |  |  |  | 4.5e+31 |  | 2.6e+62 | 1.8e+86 |  |  |  |
| c3_n2+c4_n2 | 1.0e+00 | 1.5e+03 | 6.5e+08 | 3.0e+20 |  | 5.8e+36 |  |  |  |  |  |
| c3_n2 grounded | 1.0e+00 | 1.1e+03 | 8.8e+09 | 1.6e+21 |  | 5.4e+34 |  |  |  |  |  |
| c4_n2 grounded | 1.0e+00 | 6.1e+02 | 1.8e+09 | 8.4e+19 |  | 4.6e+33 |  |  |  |  |  |

## Grounding the coupling

c3_n2 and c4_n2 run 800 µm side by side. Our extraction writes their coupling into both nets' sections, each spread over its own nodes, so the pair circuit takes half of each. Coupling to every other net is grounded. The victim rises while the aggressor's driver stays at 0 V (quiet), switches the same way, or switches the opposite way. Grounded is the victim alone with all its coupling grounded, which is what werom reduces today. These are the ngspice delays of the rising edge.

| Victim sink | Slew (ps) | Grounded (ps) | Quiet (ps) | Same (ps) | Opposite (ps) | Grounded against quiet | against same | against opposite |
|---|---|---|---|---|---|---|---|---|
| c3_inv:A | 10 | 12.460 | 12.192 | 10.006 | 14.969 | +2.2% | +24.5% | -16.8% |
| c3_inv:A | 60 | 15.305 | 15.254 | 12.154 | 18.381 | +0.3% | +25.9% | -16.7% |
| c3_inv:A | 250 | 15.397 | 15.386 | 12.222 | 18.551 | +0.1% | +26.0% | -17.0% |
| c4_nand:C | 10 | 10.090 | 9.836 | 8.011 | 12.106 | +2.6% | +26.0% | -16.7% |
| c4_nand:C | 60 | 11.892 | 11.865 | 8.794 | 14.970 | +0.2% | +35.2% | -20.6% |
| c4_nand:C | 250 | 11.912 | 11.924 | 8.760 | 15.088 | -0.1% | +36.0% | -21.1% |

Worst delay error in percent at order 8, over both victims, all slews and both edges. The grounded models are held to the two-net ngspice runs, which is the cost of grounding as werom sees it. The two-net models add up each driver's transfer function and are held to the same runs.

| Method | Grounded model against quiet | against same | against opposite | Two-net model, quiet | same | opposite |
|---|---|---|---|---|---|---|
| Elmore | 6.4 | 36.0 | 23.9 | 6.4 | 36.1 | 23.8 |
| AWE | unstable | unstable | unstable | unstable | unstable | unstable |
| Arnoldi (17), tableau | 2.6 | 36.0 | 21.1 | unstable | unstable | unstable |
| PRIMA (22) | 2.6 | 36.0 | 21.1 | 4.1e-04 | 6.8e-04 | 1.9e-04 |
| PVL | 2.6 | 36.0 | 21.1 | 3.1e-04 | failed | failed |
| PVL with partial Pade update | 2.6 | 36.0 | 21.1 | 3.1e-04 | failed | failed |

Where a two-net model is missing, the method could not reduce the crosstalk function from the aggressor's driver: PVL: step 1: l^T r = 0, the function has no moment m0 to start from; PVL with partial Pade update: step 1: l^T r = 0, the function has no moment m0 to start from.

## Poles of AWE and PVL

The poles of AWE and of PVL before the update, for wire at sink w80 at the highest order run, are plotted in build/study/poles_wire.png.

## ngspice references

378 sink edges were measured in 168 ngspice runs.

## OpenSTA's delay calculators

OpenSTA's own delay calculators are not part of this run. Their figures go here, measured against the same ngspice references.
