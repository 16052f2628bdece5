# OpenSTA's delay calculators against ngspice

We drive the wires of the fixed sample nets of netbench in OpenSTA and in ngspice and compare the wire delay (driver pin 50% to sink pin 50%) and the sink slew (20% to 80%) at every sink, for a rising and a falling output of the driver at two input slews. OpenSTA 3.1.0 reads our Liberty, then the kit's, the routed netlist and the full SPEF. It gets the input slew at the driver's switching input with set_assigned_transition and computes the wire arcs with dmp_ceff_elmore, dmp_ceff_two_pole, arnoldi and prima, one calculator per OpenSTA run. ngspice simulates the kit's extracted netlist of the driver cell with a straight ramp at that input, the side inputs tied as netbench ties them, the full RC network of the net from the SPEF with its coupling grounded (as OpenSTA grounds it) and every receiver as its pin capacitance from our own ngspice measurement at the typical corner.

This report was written by `werom study-opensta --out build --report reports/study_opensta.md` at commit 755561f. The run took 21 s on 2 cores with 2 workers. The pin capacitances of all 12 receiver pins came from the cache of our earlier ngspice measurements (build/steps/receivers.json).

## Setup

| Item | Value |
|---|---|
| Nets | 9, with 25 sinks |
| Output edges | rise and fall of the driver |
| Input slews | 96.6 ps and 329.4 ps, 20% to 80%, points of every driver table's slew axis |
| Thresholds | 50% for delays, 20% to 80% for slews, from the kit's Liberty |
| Liberty files | werom_sg13g2_typ.lib then sg13g2_stdcell_typ_1p20V_25C.lib |
| OpenSTA figures | the max side of each arc and pin, as a setup check reads them |
| ngspice | one thread a run, klu method=gear reltol=1e-5 chgtol=1e-16 abstol=1e-12 |

| Net | Driver | Cell | Switching input | Tied inputs | Sinks |
|---|---|---|---|---|---|
| c0_n1 | c0_inv | sg13g2_inv_4 | A | none | 3 |
| c1_n1 | c1_buf | sg13g2_buf_8 | A | none | 8 |
| c1_n2 | c1_xor | sg13g2_xor2_1 | B | A=1 | 1 |
| c1_n5 | c1_nand | sg13g2_nand3_1 | C | A=1, B=1 | 1 |
| c2_n1 | c2_nand | sg13g2_nand3_1 | B | A=1, C=1 | 1 |
| c2_n4 | c2_buf | sg13g2_buf_8 | A | none | 4 |
| c3_n2 | c3_mux | sg13g2_mux2_1 | A0 | A1=0, S=0 | 1 |
| c4_n2 | c4_aoi | sg13g2_a21oi_1 | B1 | A1=0, A2=0 | 1 |
| c3_n4 | c3_buf | sg13g2_buf_8 | A | none | 5 |

## Results

The error is OpenSTA less ngspice over all 100 figures of sink, edge and input slew. Worst is the error of the largest magnitude and median is the median of the signed errors. The worst in ps and the worst in percent are found separately, so they can come from different sinks. Wire delays below 1 ps in ngspice are left out of the percentages (c2_n1).

### Wire delay

| Calculator | Worst (ps) | Worst (%) | Median (ps) | Median (%) |
|---|---|---|---|---|
| dmp_ceff_elmore | -1.81 | +11.8% | +0.13 | +1.1% |
| dmp_ceff_two_pole | +2.26 | +11.4% | +0.33 | +3.9% |
| arnoldi | +4.57 | +17.8% | +0.33 | +4.4% |
| prima | -1.81 | +11.8% | +0.13 | +1.1% |

### Sink slew

| Calculator | Worst (ps) | Worst (%) | Median (ps) | Median (%) |
|---|---|---|---|---|
| dmp_ceff_elmore | +145.49 | +84.9% | +5.54 | +9.8% |
| dmp_ceff_two_pole | +144.83 | +84.6% | +2.46 | +2.3% |
| arnoldi | +155.95 | +91.0% | +15.27 | +21.2% |
| prima | +145.49 | +84.9% | +5.54 | +9.8% |

### Driver pin slew

A sink's slew carries the slew at its driver pin, which OpenSTA takes from the driver's Liberty tables and ngspice from the transistor netlist, so the error at the driver pin is given too. It shows how much of the sink slew error is there before the wire.

| Calculator | Worst (ps) | Worst (%) | Median (ps) | Median (%) |
|---|---|---|---|---|
| dmp_ceff_elmore | +145.16 | +84.9% | +5.28 | +8.6% |
| dmp_ceff_two_pole | +145.16 | +84.9% | +5.28 | +8.6% |
| arnoldi | +155.83 | +91.2% | +14.95 | +23.2% |
| prima | +145.16 | +84.9% | +5.28 | +8.6% |

## Impossible figures

An RC wire can neither make the sink switch before the driver pin nor sharpen the edge, so a negative wire delay or a sink slew below the driver pin's slew is flagged. Figures are given to the 0.1 fs that OpenSTA prints.

Flagged figures: ngspice 0, dmp_ceff_elmore 0, dmp_ceff_two_pole 10, arnoldi 0, prima 0. The flagged figures of dmp_ceff_two_pole have sink slews at most 0.0090 ps below the driver pin's.

| Net | Sink | Edge | Input slew (ps) | Source | Delay (ps) | Sink slew (ps) | Driver slew (ps) | Flag |
|---|---|---|---|---|---|---|---|---|
| c0_n1 | c0_nand:A | rise | 329.4 | dmp_ceff_two_pole | 27.6033 | 170.1137 | 170.1185 | sink slew below the driver pin's |
| c0_n1 | c0_f2_aoi:A1 | rise | 329.4 | dmp_ceff_two_pole | 27.6579 | 170.1095 | 170.1185 | sink slew below the driver pin's |
| c0_n1 | c0_f1_xor:A | rise | 329.4 | dmp_ceff_two_pole | 27.6162 | 170.1128 | 170.1185 | sink slew below the driver pin's |
| c1_n2 | c1_mux:S | fall | 96.6 | dmp_ceff_two_pole | 30.9442 | 502.6227 | 502.6230 | sink slew below the driver pin's |
| c1_n2 | c1_mux:S | fall | 329.4 | dmp_ceff_two_pole | 30.9442 | 524.7390 | 524.7392 | sink slew below the driver pin's |
| c1_n5 | c1_inv:A | rise | 96.6 | dmp_ceff_two_pole | 46.3523 | 471.1393 | 471.1416 | sink slew below the driver pin's |
| c1_n5 | c1_inv:A | rise | 329.4 | dmp_ceff_two_pole | 46.3524 | 491.4984 | 491.5006 | sink slew below the driver pin's |
| c1_n5 | c1_inv:A | fall | 96.6 | dmp_ceff_two_pole | 46.4396 | 934.9755 | 934.9756 | sink slew below the driver pin's |
| c1_n5 | c1_inv:A | fall | 329.4 | dmp_ceff_two_pole | 46.4396 | 936.7281 | 936.7283 | sink slew below the driver pin's |
| c4_n2 | c4_nand:C | rise | 96.6 | dmp_ceff_two_pole | 12.1167 | 463.6521 | 463.6522 | sink slew below the driver pin's |

## The min side

OpenSTA keeps every arc into the driver's output in the slews of that pin, those that the tie cells disable included. report_edges marks them "Disabled by constant" (at c4_aoi three of the four arcs from B1 and the arcs from A1 and A2), yet the pin's min and max slews are the smallest and the largest over all of them. The min side also takes the smallest pin capacitances of the kit's ranges. The sides differ little at inv_4 and buf_8, which have one arc, and much at the cells with side inputs. The driver pin slews of dmp_ceff_elmore are:

| Net | Driver | Edge | Input slew (ps) | ngspice (ps) | Min side (ps) | Max side (ps) |
|---|---|---|---|---|---|---|
| c0_n1 | sg13g2_inv_4 | rise | 96.6 | 111.35 | 111.31 | 113.83 |
| c0_n1 | sg13g2_inv_4 | rise | 329.4 | 157.04 | 166.69 | 170.12 |
| c0_n1 | sg13g2_inv_4 | fall | 96.6 | 81.23 | 91.34 | 94.39 |
| c0_n1 | sg13g2_inv_4 | fall | 329.4 | 130.64 | 146.01 | 150.50 |
| c1_n1 | sg13g2_buf_8 | rise | 96.6 | 60.91 | 58.14 | 63.45 |
| c1_n1 | sg13g2_buf_8 | rise | 329.4 | 66.44 | 66.69 | 72.16 |
| c1_n1 | sg13g2_buf_8 | fall | 96.6 | 49.26 | 50.90 | 55.15 |
| c1_n1 | sg13g2_buf_8 | fall | 329.4 | 57.69 | 60.09 | 64.56 |
| c1_n2 | sg13g2_xor2_1 | rise | 96.6 | 725.55 | 710.06 | 731.17 |
| c1_n2 | sg13g2_xor2_1 | rise | 329.4 | 725.58 | 710.06 | 731.49 |
| c1_n2 | sg13g2_xor2_1 | fall | 96.6 | 497.93 | 273.37 | 502.62 |
| c1_n2 | sg13g2_xor2_1 | fall | 329.4 | 496.99 | 273.37 | 524.74 |
| c1_n5 | sg13g2_nand3_1 | rise | 96.6 | 488.05 | 451.86 | 471.14 |
| c1_n5 | sg13g2_nand3_1 | rise | 329.4 | 485.14 | 451.86 | 491.50 |
| c1_n5 | sg13g2_nand3_1 | fall | 96.6 | 924.27 | 907.28 | 934.98 |
| c1_n5 | sg13g2_nand3_1 | fall | 329.4 | 924.27 | 907.28 | 936.73 |
| c2_n1 | sg13g2_nand3_1 | rise | 96.6 | 72.71 | 50.70 | 81.71 |
| c2_n1 | sg13g2_nand3_1 | rise | 329.4 | 126.63 | 50.70 | 129.45 |
| c2_n1 | sg13g2_nand3_1 | fall | 96.6 | 131.61 | 105.21 | 138.48 |
| c2_n1 | sg13g2_nand3_1 | fall | 329.4 | 156.52 | 105.21 | 171.93 |
| c2_n4 | sg13g2_buf_8 | rise | 96.6 | 50.13 | 49.57 | 52.51 |
| c2_n4 | sg13g2_buf_8 | rise | 329.4 | 56.77 | 58.18 | 61.06 |
| c2_n4 | sg13g2_buf_8 | fall | 96.6 | 42.42 | 43.71 | 46.30 |
| c2_n4 | sg13g2_buf_8 | fall | 329.4 | 51.43 | 52.78 | 55.40 |
| c3_n2 | sg13g2_mux2_1 | rise | 96.6 | 262.29 | 244.07 | 257.33 |
| c3_n2 | sg13g2_mux2_1 | rise | 329.4 | 262.88 | 244.07 | 258.95 |
| c3_n2 | sg13g2_mux2_1 | fall | 96.6 | 200.54 | 191.74 | 203.74 |
| c3_n2 | sg13g2_mux2_1 | fall | 329.4 | 202.14 | 191.74 | 207.59 |
| c4_n2 | sg13g2_a21oi_1 | rise | 96.6 | 342.07 | 334.27 | 463.65 |
| c4_n2 | sg13g2_a21oi_1 | rise | 329.4 | 347.59 | 369.52 | 485.90 |
| c4_n2 | sg13g2_a21oi_1 | fall | 96.6 | 170.96 | 175.50 | 316.12 |
| c4_n2 | sg13g2_a21oi_1 | fall | 329.4 | 191.31 | 233.22 | 316.12 |
| c3_n4 | sg13g2_buf_8 | rise | 96.6 | 37.34 | 38.21 | 41.72 |
| c3_n4 | sg13g2_buf_8 | rise | 329.4 | 45.76 | 48.20 | 51.04 |
| c3_n4 | sg13g2_buf_8 | fall | 96.6 | 33.78 | 34.05 | 37.15 |
| c3_n4 | sg13g2_buf_8 | fall | 329.4 | 43.73 | 44.55 | 46.93 |

On the min side the errors are:

### Wire delay, min side

| Calculator | Worst (ps) | Worst (%) | Median (ps) | Median (%) |
|---|---|---|---|---|
| dmp_ceff_elmore | -4.16 | -17.9% | -0.88 | -8.4% |
| dmp_ceff_two_pole | -2.85 | -15.4% | -0.66 | -6.9% |
| arnoldi | -2.95 | -21.5% | -0.57 | -8.0% |
| prima | -4.16 | -17.9% | -0.88 | -8.4% |

### Sink slew, min side

| Calculator | Worst (ps) | Worst (%) | Median (ps) | Median (%) |
|---|---|---|---|---|
| dmp_ceff_elmore | -220.57 | -60.0% | +0.70 | +1.6% |
| dmp_ceff_two_pole | -225.46 | -60.0% | -2.44 | -3.3% |
| arnoldi | -203.46 | -58.3% | +8.10 | +11.3% |
| prima | -220.57 | -60.0% | +0.70 | +1.6% |

## Notes on the OpenSTA side

Reading both Liberty files makes OpenSTA warn about the pg_pins that only our cells have. werom check sta fails on these warnings, but here OpenSTA is what is measured, so the runner lets exactly these through and fails on any other:

```
Warning 1110: cell werom_sg13g2_typ/sg13g2_buf_8 port VDD not found in cell sg13g2_stdcell_typ_1p20V_25C/sg13g2_buf_8.
Warning 1110: cell werom_sg13g2_typ/sg13g2_buf_8 port VSS not found in cell sg13g2_stdcell_typ_1p20V_25C/sg13g2_buf_8.
Warning 1110: cell werom_sg13g2_typ/sg13g2_inv_4 port VDD not found in cell sg13g2_stdcell_typ_1p20V_25C/sg13g2_inv_4.
Warning 1110: cell werom_sg13g2_typ/sg13g2_inv_4 port VSS not found in cell sg13g2_stdcell_typ_1p20V_25C/sg13g2_inv_4.
```

OpenSTA links an instance to the first library that defines its cell but times it with the cell of the last library read. Read as asked, ours first, inv_4 and buf_8 are linked to werom_sg13g2_typ and timed with the kit's tables and pin capacitances. The run therefore repeats every calculator with the kit's Liberty first, which links them to sg13g2_stdcell_typ_1p20V_25C and times them with ours. The receiver pin capacitances that OpenSTA loads the sinks with (max side) are:

| Receiver pin | Ours first (fF) | Kit first (fF) | Our ngspice (fF) |
|---|---|---|---|
| sg13g2_a21oi_1/A1 | 3.444 | 3.444 | 3.124 |
| sg13g2_a21oi_1/A2 | 3.431 | 3.431 | 2.998 |
| sg13g2_a21oi_1/B1 | 3.394 | 3.394 | 3.247 |
| sg13g2_buf_8/A | 9.292 | 9.186 | 9.185 |
| sg13g2_inv_4/A | 13.169 | 12.216 | 12.217 |
| sg13g2_mux2_1/A1 | 3.200 | 3.200 | 4.134 |
| sg13g2_mux2_1/S | 5.996 | 5.996 | 5.218 |
| sg13g2_nand3_1/A | 3.327 | 3.327 | 3.284 |
| sg13g2_nand3_1/B | 3.451 | 3.451 | 3.174 |
| sg13g2_nand3_1/C | 3.457 | 3.457 | 2.969 |
| sg13g2_xor2_1/A | 6.903 | 6.903 | 4.925 |
| sg13g2_xor2_1/B | 5.933 | 5.933 | 4.640 |

With the kit's Liberty first the errors are:

### Wire delay, kit first

| Calculator | Worst (ps) | Worst (%) | Median (ps) | Median (%) |
|---|---|---|---|---|
| dmp_ceff_elmore | -2.26 | +10.9% | +0.00 | +0.4% |
| dmp_ceff_two_pole | +2.24 | +9.5% | +0.18 | +2.0% |
| arnoldi | +4.91 | +19.1% | +0.16 | +2.9% |
| prima | -2.26 | +10.9% | +0.00 | +0.4% |

### Sink slew, kit first

| Calculator | Worst (ps) | Worst (%) | Median (ps) | Median (%) |
|---|---|---|---|---|
| dmp_ceff_elmore | +145.49 | +84.9% | -0.85 | -1.4% |
| dmp_ceff_two_pole | +144.83 | +84.6% | -5.37 | -7.1% |
| arnoldi | +155.95 | +91.0% | +7.62 | +10.3% |
| prima | +145.49 | +84.9% | -0.85 | -1.4% |

prima gives exactly the figures of dmp_ceff_elmore on every arc. OpenSTA's prima simulates the driver from the CCS output current tables of the Liberty and hands the arc to dmp_ceff_elmore where there are none, and neither Liberty has them.

Two hazards of OpenSTA 3.1.0 shape the runs. Switching calculators after delays had been found once gave stale wire delays (0 ps from dmp_ceff_two_pole after dmp_ceff_elmore), so every calculator runs in a process of its own. Found level by level as the reports asked for them, arnoldi's wire delays on c2_n4 and c3_n4 came out 0 ps once another net had been reported first, so every run finds all delays at once before it reports.

c1_xor/B ends one sample net and starts another. The slew set there would replace the sink slew of the first net, so such nets go to separate runs. When this was written, every figure of the runs equalled that of a run with its net alone.

## Every figure

### Wire delay, every sink

The ngspice figure in ps, and the error of each calculator in ps with percent in parentheses.

| Net | Sink | Edge | Input slew (ps) | ngspice (ps) | dmp_ceff_elmore | dmp_ceff_two_pole | arnoldi | prima |
|---|---|---|---|---|---|---|---|---|
| c0_n1 | c0_nand:A | rise | 96.6 | 28.00 | -1.73 (-6.2%) | -0.47 (-1.7%) | +2.48 (+8.9%) | -1.73 (-6.2%) |
| c0_n1 | c0_nand:A | rise | 329.4 | 26.07 | +0.87 (+3.3%) | +1.53 (+5.9%) | +3.49 (+13.4%) | +0.87 (+3.3%) |
| c0_n1 | c0_nand:A | fall | 96.6 | 27.57 | -1.51 (-5.5%) | +0.17 (+0.6%) | +3.92 (+14.2%) | -1.51 (-5.5%) |
| c0_n1 | c0_nand:A | fall | 329.4 | 25.70 | +1.37 (+5.3%) | +2.22 (+8.7%) | +4.53 (+17.6%) | +1.37 (+5.3%) |
| c0_n1 | c0_f2_aoi:A1 | rise | 96.6 | 28.05 | -1.73 (-6.2%) | -0.47 (-1.7%) | +2.48 (+8.9%) | -1.73 (-6.2%) |
| c0_n1 | c0_f2_aoi:A1 | rise | 329.4 | 26.12 | +0.87 (+3.3%) | +1.54 (+5.9%) | +3.50 (+13.4%) | +0.87 (+3.3%) |
| c0_n1 | c0_f2_aoi:A1 | fall | 96.6 | 27.62 | -1.51 (-5.5%) | +0.18 (+0.6%) | +3.93 (+14.2%) | -1.51 (-5.5%) |
| c0_n1 | c0_f2_aoi:A1 | fall | 329.4 | 25.75 | +1.38 (+5.3%) | +2.23 (+8.7%) | +4.54 (+17.6%) | +1.38 (+5.3%) |
| c0_n1 | c0_f1_xor:A | rise | 96.6 | 27.97 | -1.69 (-6.1%) | -0.43 (-1.5%) | +2.52 (+9.0%) | -1.69 (-6.1%) |
| c0_n1 | c0_f1_xor:A | rise | 329.4 | 26.04 | +0.91 (+3.5%) | +1.57 (+6.0%) | +3.53 (+13.6%) | +0.91 (+3.5%) |
| c0_n1 | c0_f1_xor:A | fall | 96.6 | 27.55 | -1.47 (-5.3%) | +0.21 (+0.8%) | +3.96 (+14.4%) | -1.47 (-5.3%) |
| c0_n1 | c0_f1_xor:A | fall | 329.4 | 25.67 | +1.41 (+5.5%) | +2.26 (+8.8%) | +4.57 (+17.8%) | +1.41 (+5.5%) |
| c1_n1 | c1_xor:B | rise | 96.6 | 10.96 | -0.40 (-3.6%) | -0.48 (-4.4%) | -0.94 (-8.6%) | -0.40 (-3.6%) |
| c1_n1 | c1_xor:B | rise | 329.4 | 10.21 | +0.41 (+4.1%) | +0.40 (+3.9%) | -0.22 (-2.2%) | +0.41 (+4.1%) |
| c1_n1 | c1_xor:B | fall | 96.6 | 10.09 | +0.27 (+2.7%) | +0.10 (+1.0%) | -0.01 (-0.1%) | +0.27 (+2.7%) |
| c1_n1 | c1_xor:B | fall | 329.4 | 9.67 | +0.80 (+8.3%) | +0.72 (+7.5%) | +0.07 (+0.7%) | +0.80 (+8.3%) |
| c1_n1 | c1_f7_nand:C | rise | 96.6 | 23.20 | -1.81 (-7.8%) | -0.28 (-1.2%) | +0.09 (+0.4%) | -1.81 (-7.8%) |
| c1_n1 | c1_f7_nand:C | rise | 329.4 | 22.20 | -0.44 (-2.0%) | +0.86 (+3.9%) | +0.46 (+2.1%) | -0.44 (-2.0%) |
| c1_n1 | c1_f7_nand:C | fall | 96.6 | 22.04 | -1.02 (-4.6%) | +0.48 (+2.2%) | +1.41 (+6.4%) | -1.02 (-4.6%) |
| c1_n1 | c1_f7_nand:C | fall | 329.4 | 21.37 | -0.08 (-0.4%) | +1.37 (+6.4%) | +1.16 (+5.4%) | -0.08 (-0.4%) |
| c1_n1 | c1_f6_xor:A | rise | 96.6 | 23.13 | -1.78 (-7.7%) | -0.25 (-1.1%) | +0.11 (+0.5%) | -1.78 (-7.7%) |
| c1_n1 | c1_f6_xor:A | rise | 329.4 | 22.13 | -0.41 (-1.9%) | +0.89 (+4.0%) | +0.48 (+2.2%) | -0.41 (-1.9%) |
| c1_n1 | c1_f6_xor:A | fall | 96.6 | 21.96 | -0.97 (-4.4%) | +0.53 (+2.4%) | +1.45 (+6.6%) | -0.97 (-4.4%) |
| c1_n1 | c1_f6_xor:A | fall | 329.4 | 21.29 | -0.03 (-0.1%) | +1.42 (+6.7%) | +1.21 (+5.7%) | -0.03 (-0.1%) |
| c1_n1 | c1_f5_buf:A | rise | 96.6 | 22.55 | -1.55 (-6.9%) | -0.09 (-0.4%) | +0.27 (+1.2%) | -1.55 (-6.9%) |
| c1_n1 | c1_f5_buf:A | rise | 329.4 | 21.55 | -0.18 (-0.8%) | +1.05 (+4.9%) | +0.64 (+3.0%) | -0.18 (-0.8%) |
| c1_n1 | c1_f5_buf:A | fall | 96.6 | 21.38 | -0.76 (-3.6%) | +0.67 (+3.1%) | +1.59 (+7.5%) | -0.76 (-3.6%) |
| c1_n1 | c1_f5_buf:A | fall | 329.4 | 20.72 | +0.19 (+0.9%) | +1.56 (+7.5%) | +1.35 (+6.5%) | +0.19 (+0.9%) |
| c1_n1 | c1_f4_inv:A | rise | 96.6 | 19.47 | -1.06 (-5.5%) | +0.30 (+1.5%) | +0.13 (+0.7%) | -1.06 (-5.5%) |
| c1_n1 | c1_f4_inv:A | rise | 329.4 | 18.49 | +0.22 (+1.2%) | +1.28 (+6.9%) | +0.50 (+2.7%) | +0.22 (+1.2%) |
| c1_n1 | c1_f4_inv:A | fall | 96.6 | 18.33 | -0.32 (-1.8%) | +1.28 (+7.0%) | +1.47 (+8.0%) | -0.32 (-1.8%) |
| c1_n1 | c1_f4_inv:A | fall | 329.4 | 17.69 | +0.68 (+3.8%) | +1.91 (+10.8%) | +1.22 (+6.9%) | +0.68 (+3.8%) |
| c1_n1 | c1_f3_mux:A1 | rise | 96.6 | 16.00 | -1.00 (-6.2%) | -0.65 (-4.1%) | -0.62 (-3.9%) | -1.00 (-6.2%) |
| c1_n1 | c1_f3_mux:A1 | rise | 329.4 | 15.08 | +0.10 (+0.7%) | +0.41 (+2.8%) | -0.21 (-1.4%) | +0.10 (+0.7%) |
| c1_n1 | c1_f3_mux:A1 | fall | 96.6 | 14.93 | -0.27 (-1.8%) | +0.08 (+0.6%) | +0.64 (+4.3%) | -0.27 (-1.8%) |
| c1_n1 | c1_f3_mux:A1 | fall | 329.4 | 14.36 | +0.58 (+4.0%) | +0.88 (+6.1%) | +0.40 (+2.8%) | +0.58 (+4.0%) |
| c1_n1 | c1_f2_aoi:B1 | rise | 96.6 | 12.56 | -0.58 (-4.6%) | -0.56 (-4.5%) | -0.87 (-6.9%) | -0.58 (-4.6%) |
| c1_n1 | c1_f2_aoi:B1 | rise | 329.4 | 11.74 | +0.33 (+2.8%) | +0.39 (+3.3%) | -0.29 (-2.5%) | +0.33 (+2.8%) |
| c1_n1 | c1_f2_aoi:B1 | fall | 96.6 | 11.61 | +0.13 (+1.1%) | +0.08 (+0.7%) | +0.19 (+1.7%) | +0.13 (+1.1%) |
| c1_n1 | c1_f2_aoi:B1 | fall | 329.4 | 11.14 | +0.75 (+6.8%) | +0.76 (+6.8%) | +0.10 (+0.9%) | +0.75 (+6.8%) |
| c1_n1 | c1_f1_nand:B | rise | 96.6 | 6.28 | -0.12 (-2.0%) | -0.32 (-5.2%) | -0.81 (-12.9%) | -0.12 (-2.0%) |
| c1_n1 | c1_f1_nand:B | rise | 329.4 | 5.78 | +0.39 (+6.8%) | +0.27 (+4.6%) | -0.13 (-2.3%) | +0.39 (+6.8%) |
| c1_n1 | c1_f1_nand:B | fall | 96.6 | 5.71 | +0.36 (+6.3%) | +0.06 (+1.0%) | -0.46 (-8.1%) | +0.36 (+6.3%) |
| c1_n1 | c1_f1_nand:B | fall | 329.4 | 5.46 | +0.64 (+11.8%) | +0.45 (+8.3%) | +0.04 (+0.7%) | +0.64 (+11.8%) |
| c1_n2 | c1_mux:S | rise | 96.6 | 30.61 | +0.20 (+0.7%) | +0.37 (+1.2%) | +1.00 (+3.3%) | +0.20 (+0.7%) |
| c1_n2 | c1_mux:S | rise | 329.4 | 30.61 | +0.20 (+0.7%) | +0.37 (+1.2%) | +1.00 (+3.3%) | +0.20 (+0.7%) |
| c1_n2 | c1_mux:S | fall | 96.6 | 30.56 | +0.11 (+0.4%) | +0.38 (+1.2%) | +1.99 (+6.5%) | +0.11 (+0.4%) |
| c1_n2 | c1_mux:S | fall | 329.4 | 30.56 | +0.13 (+0.4%) | +0.38 (+1.2%) | +1.98 (+6.5%) | +0.13 (+0.4%) |
| c1_n5 | c1_inv:A | rise | 96.6 | 46.02 | -0.33 (-0.7%) | +0.33 (+0.7%) | +2.55 (+5.6%) | -0.33 (-0.7%) |
| c1_n5 | c1_inv:A | rise | 329.4 | 46.02 | -0.26 (-0.6%) | +0.33 (+0.7%) | +2.55 (+5.6%) | -0.26 (-0.6%) |
| c1_n5 | c1_inv:A | fall | 96.6 | 45.50 | +0.61 (+1.3%) | +0.94 (+2.1%) | +2.00 (+4.4%) | +0.61 (+1.3%) |
| c1_n5 | c1_inv:A | fall | 329.4 | 45.50 | +0.61 (+1.4%) | +0.94 (+2.1%) | +2.00 (+4.4%) | +0.61 (+1.4%) |
| c2_n1 | c2_inv:A | rise | 96.6 | 0.51 | +0.03 (n/a) | +0.03 (n/a) | +0.03 (n/a) | +0.03 (n/a) |
| c2_n1 | c2_inv:A | rise | 329.4 | 0.50 | +0.03 (n/a) | +0.03 (n/a) | +0.03 (n/a) | +0.03 (n/a) |
| c2_n1 | c2_inv:A | fall | 96.6 | 0.51 | +0.04 (n/a) | +0.04 (n/a) | +0.04 (n/a) | +0.04 (n/a) |
| c2_n1 | c2_inv:A | fall | 329.4 | 0.50 | +0.04 (n/a) | +0.04 (n/a) | +0.04 (n/a) | +0.04 (n/a) |
| c2_n4 | c2_f4_xor:B | rise | 96.6 | 14.04 | -0.54 (-3.8%) | +0.09 (+0.6%) | -0.30 (-2.1%) | -0.54 (-3.8%) |
| c2_n4 | c2_f4_xor:B | rise | 329.4 | 13.50 | +0.20 (+1.5%) | +0.68 (+5.0%) | +0.29 (+2.1%) | +0.20 (+1.5%) |
| c2_n4 | c2_f4_xor:B | fall | 96.6 | 13.51 | -0.22 (-1.6%) | +0.52 (+3.9%) | +0.27 (+2.0%) | -0.22 (-1.6%) |
| c2_n4 | c2_f4_xor:B | fall | 329.4 | 13.17 | +0.39 (+3.0%) | +0.93 (+7.1%) | +0.50 (+3.8%) | +0.39 (+3.0%) |
| c2_n4 | c2_f3_inv:A | rise | 96.6 | 12.25 | -0.45 (-3.7%) | +0.06 (+0.5%) | -0.47 (-3.8%) | -0.45 (-3.7%) |
| c2_n4 | c2_f3_inv:A | rise | 329.4 | 11.72 | +0.22 (+1.8%) | +0.59 (+5.1%) | +0.15 (+1.3%) | +0.22 (+1.8%) |
| c2_n4 | c2_f3_inv:A | fall | 96.6 | 11.73 | -0.07 (-0.6%) | +0.57 (+4.9%) | +0.11 (+0.9%) | -0.07 (-0.6%) |
| c2_n4 | c2_f3_inv:A | fall | 329.4 | 11.41 | +0.45 (+4.0%) | +0.89 (+7.8%) | +0.39 (+3.4%) | +0.45 (+4.0%) |
| c2_n4 | c2_f2_nand:A | rise | 96.6 | 7.46 | -0.21 (-2.8%) | -0.16 (-2.2%) | -0.54 (-7.3%) | -0.21 (-2.8%) |
| c2_n4 | c2_f2_nand:A | rise | 329.4 | 7.04 | +0.26 (+3.6%) | +0.31 (+4.4%) | +0.02 (+0.3%) | +0.26 (+3.6%) |
| c2_n4 | c2_f2_nand:A | fall | 96.6 | 7.05 | +0.18 (+2.5%) | +0.20 (+2.9%) | -0.23 (-3.2%) | +0.18 (+2.5%) |
| c2_n4 | c2_f2_nand:A | fall | 329.4 | 6.81 | +0.47 (+7.0%) | +0.52 (+7.6%) | +0.20 (+3.0%) | +0.47 (+7.0%) |
| c2_n4 | c2_aoi:A2 | rise | 96.6 | 14.35 | -0.57 (-4.0%) | +0.10 (+0.7%) | -0.29 (-2.0%) | -0.57 (-4.0%) |
| c2_n4 | c2_aoi:A2 | rise | 329.4 | 13.80 | +0.18 (+1.3%) | +0.69 (+5.0%) | +0.29 (+2.1%) | +0.18 (+1.3%) |
| c2_n4 | c2_aoi:A2 | fall | 96.6 | 13.82 | -0.26 (-1.9%) | +0.53 (+3.8%) | +0.28 (+2.0%) | -0.26 (-1.9%) |
| c2_n4 | c2_aoi:A2 | fall | 329.4 | 13.48 | +0.36 (+2.7%) | +0.94 (+7.0%) | +0.51 (+3.8%) | +0.36 (+2.7%) |
| c3_n2 | c3_inv:A | rise | 96.6 | 15.55 | +0.07 (+0.4%) | +0.19 (+1.2%) | +0.69 (+4.4%) | +0.07 (+0.4%) |
| c3_n2 | c3_inv:A | rise | 329.4 | 15.55 | +0.07 (+0.5%) | +0.19 (+1.2%) | +0.69 (+4.4%) | +0.07 (+0.5%) |
| c3_n2 | c3_inv:A | fall | 96.6 | 15.50 | +0.12 (+0.8%) | +0.29 (+1.9%) | +0.90 (+5.8%) | +0.12 (+0.8%) |
| c3_n2 | c3_inv:A | fall | 329.4 | 15.49 | +0.13 (+0.9%) | +0.30 (+2.0%) | +0.91 (+5.9%) | +0.13 (+0.9%) |
| c4_n2 | c4_nand:C | rise | 96.6 | 11.97 | +0.11 (+0.9%) | +0.14 (+1.2%) | +0.35 (+2.9%) | +0.11 (+0.9%) |
| c4_n2 | c4_nand:C | rise | 329.4 | 11.97 | +0.11 (+0.9%) | +0.14 (+1.2%) | +0.33 (+2.7%) | +0.11 (+0.9%) |
| c4_n2 | c4_nand:C | fall | 96.6 | 12.00 | -0.08 (-0.6%) | -0.02 (-0.1%) | +0.36 (+3.0%) | -0.08 (-0.6%) |
| c4_n2 | c4_nand:C | fall | 329.4 | 11.80 | +0.13 (+1.1%) | +0.18 (+1.6%) | +0.47 (+4.0%) | +0.13 (+1.1%) |
| c3_n4 | c3_xor:A | rise | 96.6 | 4.15 | +0.29 (+6.9%) | +0.34 (+8.1%) | +0.28 (+6.9%) | +0.29 (+6.9%) |
| c3_n4 | c3_xor:A | rise | 329.4 | 4.08 | +0.38 (+9.2%) | +0.41 (+10.0%) | +0.37 (+9.2%) | +0.38 (+9.2%) |
| c3_n4 | c3_xor:A | fall | 96.6 | 4.10 | +0.36 (+8.7%) | +0.42 (+10.2%) | +0.36 (+8.7%) | +0.36 (+8.7%) |
| c3_n4 | c3_xor:A | fall | 329.4 | 4.06 | +0.42 (+10.4%) | +0.46 (+11.4%) | +0.42 (+10.4%) | +0.42 (+10.4%) |
| c3_n4 | c3_f4_nand:B | rise | 96.6 | 4.28 | +0.26 (+6.1%) | +0.32 (+7.4%) | +0.26 (+6.2%) | +0.26 (+6.1%) |
| c3_n4 | c3_f4_nand:B | rise | 329.4 | 4.21 | +0.35 (+8.4%) | +0.39 (+9.2%) | +0.35 (+8.4%) | +0.35 (+8.4%) |
| c3_n4 | c3_f4_nand:B | fall | 96.6 | 4.22 | +0.32 (+7.6%) | +0.39 (+9.1%) | +0.32 (+7.7%) | +0.32 (+7.6%) |
| c3_n4 | c3_f4_nand:B | fall | 329.4 | 4.18 | +0.39 (+9.3%) | +0.43 (+10.3%) | +0.39 (+9.3%) | +0.39 (+9.3%) |
| c3_n4 | c3_f3_inv:A | rise | 96.6 | 3.77 | +0.22 (+5.9%) | +0.26 (+6.9%) | +0.21 (+5.6%) | +0.22 (+5.9%) |
| c3_n4 | c3_f3_inv:A | rise | 329.4 | 3.70 | +0.31 (+8.3%) | +0.33 (+9.0%) | +0.30 (+8.1%) | +0.31 (+8.3%) |
| c3_n4 | c3_f3_inv:A | fall | 96.6 | 3.72 | +0.29 (+7.8%) | +0.34 (+9.1%) | +0.28 (+7.5%) | +0.29 (+7.8%) |
| c3_n4 | c3_f3_inv:A | fall | 329.4 | 3.68 | +0.35 (+9.5%) | +0.38 (+10.3%) | +0.34 (+9.3%) | +0.35 (+9.5%) |
| c3_n4 | c3_f2_mux:S | rise | 96.6 | 2.33 | +0.14 (+5.9%) | +0.15 (+6.5%) | +0.11 (+4.8%) | +0.14 (+5.9%) |
| c3_n4 | c3_f2_mux:S | rise | 329.4 | 2.27 | +0.20 (+8.6%) | +0.20 (+9.0%) | +0.18 (+7.9%) | +0.20 (+8.6%) |
| c3_n4 | c3_f2_mux:S | fall | 96.6 | 2.29 | +0.19 (+8.2%) | +0.20 (+8.9%) | +0.16 (+6.9%) | +0.19 (+8.2%) |
| c3_n4 | c3_f2_mux:S | fall | 329.4 | 2.26 | +0.23 (+10.0%) | +0.24 (+10.4%) | +0.21 (+9.1%) | +0.23 (+10.0%) |
| c3_n4 | c3_f1_aoi:A1 | rise | 96.6 | 1.43 | +0.07 (+4.8%) | +0.07 (+5.1%) | +0.05 (+3.3%) | +0.07 (+4.8%) |
| c3_n4 | c3_f1_aoi:A1 | rise | 329.4 | 1.40 | +0.11 (+7.6%) | +0.11 (+7.9%) | +0.09 (+6.6%) | +0.11 (+7.6%) |
| c3_n4 | c3_f1_aoi:A1 | fall | 96.6 | 1.40 | +0.11 (+8.0%) | +0.12 (+8.4%) | +0.09 (+6.1%) | +0.11 (+8.0%) |
| c3_n4 | c3_f1_aoi:A1 | fall | 329.4 | 1.38 | +0.13 (+9.7%) | +0.14 (+10.0%) | +0.12 (+8.6%) | +0.13 (+9.7%) |

### Sink slew, every sink

The ngspice figure in ps, and the error of each calculator in ps with percent in parentheses.

| Net | Sink | Edge | Input slew (ps) | ngspice (ps) | dmp_ceff_elmore | dmp_ceff_two_pole | arnoldi | prima |
|---|---|---|---|---|---|---|---|---|
| c0_n1 | c0_nand:A | rise | 96.6 | 118.17 | +5.81 (+4.9%) | -4.29 (-3.6%) | +23.87 (+20.2%) | +5.81 (+4.9%) |
| c0_n1 | c0_nand:A | rise | 329.4 | 161.27 | +15.82 (+9.8%) | +8.84 (+5.5%) | +37.44 (+23.2%) | +15.82 (+9.8%) |
| c0_n1 | c0_nand:A | fall | 96.6 | 89.44 | +17.27 (+19.3%) | +5.10 (+5.7%) | +31.66 (+35.4%) | +17.27 (+19.3%) |
| c0_n1 | c0_nand:A | fall | 329.4 | 135.06 | +23.43 (+17.3%) | +15.44 (+11.4%) | +41.95 (+31.1%) | +23.43 (+17.3%) |
| c0_n1 | c0_f2_aoi:A1 | rise | 96.6 | 118.17 | +5.84 (+4.9%) | -4.30 (-3.6%) | +23.87 (+20.2%) | +5.84 (+4.9%) |
| c0_n1 | c0_f2_aoi:A1 | rise | 329.4 | 161.27 | +15.84 (+9.8%) | +8.83 (+5.5%) | +37.44 (+23.2%) | +15.84 (+9.8%) |
| c0_n1 | c0_f2_aoi:A1 | fall | 96.6 | 89.44 | +17.32 (+19.4%) | +5.08 (+5.7%) | +31.66 (+35.4%) | +17.32 (+19.4%) |
| c0_n1 | c0_f2_aoi:A1 | fall | 329.4 | 135.06 | +23.46 (+17.4%) | +15.44 (+11.4%) | +41.95 (+31.1%) | +23.46 (+17.4%) |
| c0_n1 | c0_f1_xor:A | rise | 96.6 | 118.17 | +5.81 (+4.9%) | -4.29 (-3.6%) | +23.87 (+20.2%) | +5.81 (+4.9%) |
| c0_n1 | c0_f1_xor:A | rise | 329.4 | 161.27 | +15.82 (+9.8%) | +8.84 (+5.5%) | +37.44 (+23.2%) | +15.82 (+9.8%) |
| c0_n1 | c0_f1_xor:A | fall | 96.6 | 89.44 | +17.28 (+19.3%) | +5.10 (+5.7%) | +31.66 (+35.4%) | +17.28 (+19.3%) |
| c0_n1 | c0_f1_xor:A | fall | 329.4 | 135.06 | +23.44 (+17.4%) | +15.44 (+11.4%) | +41.95 (+31.1%) | +23.44 (+17.4%) |
| c1_n1 | c1_xor:B | rise | 96.6 | 67.04 | -0.50 (-0.7%) | -1.39 (-2.1%) | +13.99 (+20.9%) | -0.50 (-0.7%) |
| c1_n1 | c1_xor:B | rise | 329.4 | 71.86 | +3.11 (+4.3%) | +2.17 (+3.0%) | +17.44 (+24.3%) | +3.11 (+4.3%) |
| c1_n1 | c1_xor:B | fall | 96.6 | 55.37 | +3.27 (+5.9%) | +2.31 (+4.2%) | +17.84 (+32.2%) | +3.27 (+5.9%) |
| c1_n1 | c1_xor:B | fall | 329.4 | 62.68 | +4.96 (+7.9%) | +4.00 (+6.4%) | +19.23 (+30.7%) | +4.96 (+7.9%) |
| c1_n1 | c1_f7_nand:C | rise | 96.6 | 69.08 | +6.90 (+10.0%) | -4.99 (-7.2%) | +14.12 (+20.4%) | +6.90 (+10.0%) |
| c1_n1 | c1_f7_nand:C | rise | 329.4 | 73.99 | +9.45 (+12.8%) | -1.37 (-1.8%) | +17.22 (+23.3%) | +9.45 (+12.8%) |
| c1_n1 | c1_f7_nand:C | fall | 96.6 | 57.83 | +11.15 (+19.3%) | -1.78 (-3.1%) | +17.83 (+30.8%) | +11.15 (+19.3%) |
| c1_n1 | c1_f7_nand:C | fall | 329.4 | 64.98 | +11.76 (+18.1%) | +0.22 (+0.3%) | +19.01 (+29.3%) | +11.76 (+18.1%) |
| c1_n1 | c1_f6_xor:A | rise | 96.6 | 69.08 | +6.86 (+9.9%) | -4.97 (-7.2%) | +14.12 (+20.4%) | +6.86 (+9.9%) |
| c1_n1 | c1_f6_xor:A | rise | 329.4 | 73.99 | +9.41 (+12.7%) | -1.35 (-1.8%) | +17.23 (+23.3%) | +9.41 (+12.7%) |
| c1_n1 | c1_f6_xor:A | fall | 96.6 | 57.83 | +11.12 (+19.2%) | -1.77 (-3.1%) | +17.83 (+30.8%) | +11.12 (+19.2%) |
| c1_n1 | c1_f6_xor:A | fall | 329.4 | 64.97 | +11.74 (+18.1%) | +0.23 (+0.4%) | +19.01 (+29.3%) | +11.74 (+18.1%) |
| c1_n1 | c1_f5_buf:A | rise | 96.6 | 69.07 | +6.50 (+9.4%) | -4.83 (-7.0%) | +14.12 (+20.4%) | +6.50 (+9.4%) |
| c1_n1 | c1_f5_buf:A | rise | 329.4 | 73.98 | +9.08 (+12.3%) | -1.23 (-1.7%) | +17.23 (+23.3%) | +9.08 (+12.3%) |
| c1_n1 | c1_f5_buf:A | fall | 96.6 | 57.82 | +10.72 (+18.5%) | -1.61 (-2.8%) | +17.83 (+30.8%) | +10.72 (+18.5%) |
| c1_n1 | c1_f5_buf:A | fall | 329.4 | 64.97 | +11.38 (+17.5%) | +0.38 (+0.6%) | +19.01 (+29.3%) | +11.38 (+17.5%) |
| c1_n1 | c1_f4_inv:A | rise | 96.6 | 68.89 | +4.05 (+5.9%) | -5.45 (-7.9%) | +14.07 (+20.4%) | +4.05 (+5.9%) |
| c1_n1 | c1_f4_inv:A | rise | 329.4 | 73.76 | +6.92 (+9.4%) | -1.60 (-2.2%) | +17.24 (+23.4%) | +6.92 (+9.4%) |
| c1_n1 | c1_f4_inv:A | fall | 96.6 | 57.57 | +8.15 (+14.2%) | -2.42 (-4.2%) | +17.82 (+30.9%) | +8.15 (+14.2%) |
| c1_n1 | c1_f4_inv:A | fall | 329.4 | 64.72 | +9.11 (+14.1%) | -0.15 (-0.2%) | +19.04 (+29.4%) | +9.11 (+14.1%) |
| c1_n1 | c1_f3_mux:A1 | rise | 96.6 | 68.44 | +1.39 (+2.0%) | -2.82 (-4.1%) | +14.00 (+20.5%) | +1.39 (+2.0%) |
| c1_n1 | c1_f3_mux:A1 | rise | 329.4 | 73.25 | +4.63 (+6.3%) | +0.72 (+1.0%) | +17.28 (+23.6%) | +4.63 (+6.3%) |
| c1_n1 | c1_f3_mux:A1 | fall | 96.6 | 57.00 | +5.30 (+9.3%) | +0.68 (+1.2%) | +17.80 (+31.2%) | +5.30 (+9.3%) |
| c1_n1 | c1_f3_mux:A1 | fall | 329.4 | 64.16 | +6.65 (+10.4%) | +2.49 (+3.9%) | +19.09 (+29.8%) | +6.65 (+10.4%) |
| c1_n1 | c1_f2_aoi:B1 | rise | 96.6 | 67.58 | -0.09 (-0.1%) | -1.86 (-2.8%) | +13.97 (+20.7%) | -0.09 (-0.1%) |
| c1_n1 | c1_f2_aoi:B1 | rise | 329.4 | 72.38 | +3.43 (+4.7%) | +1.70 (+2.3%) | +17.38 (+24.0%) | +3.43 (+4.7%) |
| c1_n1 | c1_f2_aoi:B1 | fall | 96.6 | 55.98 | +3.71 (+6.6%) | +1.79 (+3.2%) | +17.82 (+31.8%) | +3.71 (+6.6%) |
| c1_n1 | c1_f2_aoi:B1 | fall | 329.4 | 63.22 | +5.32 (+8.4%) | +3.52 (+5.6%) | +19.18 (+30.3%) | +5.32 (+8.4%) |
| c1_n1 | c1_f1_nand:B | rise | 96.6 | 65.02 | -0.66 (-1.0%) | +0.03 (+0.0%) | +14.11 (+21.7%) | -0.66 (-1.0%) |
| c1_n1 | c1_f1_nand:B | rise | 329.4 | 70.00 | +3.02 (+4.3%) | +3.53 (+5.0%) | +17.64 (+25.2%) | +3.02 (+4.3%) |
| c1_n1 | c1_f1_nand:B | fall | 96.6 | 53.19 | +2.97 (+5.6%) | +3.77 (+7.1%) | +17.88 (+33.6%) | +2.97 (+5.6%) |
| c1_n1 | c1_f1_nand:B | fall | 329.4 | 60.83 | +4.66 (+7.7%) | +5.27 (+8.7%) | +19.25 (+31.7%) | +4.66 (+7.7%) |
| c1_n2 | c1_mux:S | rise | 96.6 | 726.13 | +6.95 (+1.0%) | +5.03 (+0.7%) | +28.81 (+4.0%) | +6.95 (+1.0%) |
| c1_n2 | c1_mux:S | rise | 329.4 | 726.18 | +7.23 (+1.0%) | +5.31 (+0.7%) | +28.87 (+4.0%) | +7.23 (+1.0%) |
| c1_n2 | c1_mux:S | fall | 96.6 | 498.79 | +6.62 (+1.3%) | +3.83 (+0.8%) | +26.51 (+5.3%) | +6.62 (+1.3%) |
| c1_n2 | c1_mux:S | fall | 329.4 | 498.83 | +28.59 (+5.7%) | +25.91 (+5.2%) | +51.07 (+10.2%) | +28.59 (+5.7%) |
| c1_n5 | c1_inv:A | rise | 96.6 | 489.82 | -11.77 (-2.4%) | -18.68 (-3.8%) | +14.49 (+3.0%) | -11.77 (-2.4%) |
| c1_n5 | c1_inv:A | rise | 329.4 | 490.11 | +8.08 (+1.6%) | +1.39 (+0.3%) | +45.53 (+9.3%) | +8.08 (+1.6%) |
| c1_n5 | c1_inv:A | fall | 96.6 | 925.34 | +12.95 (+1.4%) | +9.63 (+1.0%) | +39.04 (+4.2%) | +12.95 (+1.4%) |
| c1_n5 | c1_inv:A | fall | 329.4 | 925.34 | +14.70 (+1.6%) | +11.39 (+1.2%) | +41.15 (+4.4%) | +14.70 (+1.6%) |
| c2_n1 | c2_inv:A | rise | 96.6 | 72.72 | +9.03 (+12.4%) | +8.99 (+12.4%) | +11.87 (+16.3%) | +9.03 (+12.4%) |
| c2_n1 | c2_inv:A | rise | 329.4 | 126.64 | +2.81 (+2.2%) | +2.81 (+2.2%) | +6.16 (+4.9%) | +2.81 (+2.2%) |
| c2_n1 | c2_inv:A | fall | 96.6 | 131.61 | +6.92 (+5.3%) | +6.87 (+5.2%) | +10.16 (+7.7%) | +6.92 (+5.3%) |
| c2_n1 | c2_inv:A | fall | 329.4 | 156.52 | +15.40 (+9.8%) | +15.40 (+9.8%) | +17.55 (+11.2%) | +15.40 (+9.8%) |
| c2_n4 | c2_f4_xor:B | rise | 96.6 | 54.00 | +4.45 (+8.2%) | -1.18 (-2.2%) | +10.21 (+18.9%) | +4.45 (+8.2%) |
| c2_n4 | c2_f4_xor:B | rise | 329.4 | 60.25 | +6.08 (+10.1%) | +1.02 (+1.7%) | +12.26 (+20.4%) | +6.08 (+10.1%) |
| c2_n4 | c2_f4_xor:B | fall | 96.6 | 46.32 | +6.56 (+14.2%) | +0.37 (+0.8%) | +11.97 (+25.9%) | +6.56 (+14.2%) |
| c2_n4 | c2_f4_xor:B | fall | 329.4 | 54.64 | +6.47 (+11.8%) | +1.02 (+1.9%) | +12.30 (+22.5%) | +6.47 (+11.8%) |
| c2_n4 | c2_f3_inv:A | rise | 96.6 | 53.91 | +3.21 (+6.0%) | -1.40 (-2.6%) | +10.20 (+18.9%) | +3.21 (+6.0%) |
| c2_n4 | c2_f3_inv:A | rise | 329.4 | 60.16 | +5.03 (+8.4%) | +0.91 (+1.5%) | +12.27 (+20.4%) | +5.03 (+8.4%) |
| c2_n4 | c2_f3_inv:A | fall | 96.6 | 46.21 | +5.24 (+11.3%) | +0.09 (+0.2%) | +11.97 (+25.9%) | +5.24 (+11.3%) |
| c2_n4 | c2_f3_inv:A | fall | 329.4 | 54.54 | +5.35 (+9.8%) | +0.86 (+1.6%) | +12.31 (+22.6%) | +5.35 (+9.8%) |
| c2_n4 | c2_f2_nand:A | rise | 96.6 | 53.22 | +1.09 (+2.0%) | +0.24 (+0.5%) | +10.17 (+19.1%) | +1.09 (+2.0%) |
| c2_n4 | c2_f2_nand:A | rise | 329.4 | 59.46 | +3.31 (+5.6%) | +2.34 (+3.9%) | +12.35 (+20.8%) | +3.31 (+5.6%) |
| c2_n4 | c2_f2_nand:A | fall | 96.6 | 45.42 | +2.89 (+6.4%) | +2.02 (+4.5%) | +11.97 (+26.4%) | +2.89 (+6.4%) |
| c2_n4 | c2_f2_nand:A | fall | 329.4 | 53.83 | +3.43 (+6.4%) | +2.43 (+4.5%) | +12.36 (+23.0%) | +3.43 (+6.4%) |
| c2_n4 | c2_aoi:A2 | rise | 96.6 | 54.00 | +4.67 (+8.7%) | -1.25 (-2.3%) | +10.21 (+18.9%) | +4.67 (+8.7%) |
| c2_n4 | c2_aoi:A2 | rise | 329.4 | 60.26 | +6.27 (+10.4%) | +0.97 (+1.6%) | +12.27 (+20.4%) | +6.27 (+10.4%) |
| c2_n4 | c2_aoi:A2 | fall | 96.6 | 46.32 | +6.80 (+14.7%) | +0.29 (+0.6%) | +11.97 (+25.9%) | +6.80 (+14.7%) |
| c2_n4 | c2_aoi:A2 | fall | 329.4 | 54.64 | +6.68 (+12.2%) | +0.95 (+1.7%) | +12.30 (+22.5%) | +6.68 (+12.2%) |
| c3_n2 | c3_inv:A | rise | 96.6 | 262.72 | -3.95 (-1.5%) | -5.39 (-2.1%) | +7.31 (+2.8%) | -3.95 (-1.5%) |
| c3_n2 | c3_inv:A | rise | 329.4 | 263.35 | -2.98 (-1.1%) | -4.41 (-1.7%) | +8.09 (+3.1%) | -2.98 (-1.1%) |
| c3_n2 | c3_inv:A | fall | 96.6 | 201.34 | +4.22 (+2.1%) | +2.40 (+1.2%) | +16.04 (+8.0%) | +4.22 (+2.1%) |
| c3_n2 | c3_inv:A | fall | 329.4 | 203.00 | +6.38 (+3.1%) | +4.59 (+2.3%) | +18.84 (+9.3%) | +6.38 (+3.1%) |
| c4_n2 | c4_nand:C | rise | 96.6 | 342.25 | +121.86 (+35.6%) | +121.40 (+35.5%) | +135.40 (+39.6%) | +121.86 (+35.6%) |
| c4_n2 | c4_nand:C | rise | 329.4 | 348.01 | +138.33 (+39.7%) | +137.89 (+39.6%) | +153.34 (+44.1%) | +138.33 (+39.7%) |
| c4_n2 | c4_nand:C | fall | 96.6 | 171.29 | +145.49 (+84.9%) | +144.83 (+84.6%) | +155.95 (+91.0%) | +145.49 (+84.9%) |
| c4_n2 | c4_nand:C | fall | 329.4 | 192.00 | +124.78 (+65.0%) | +124.12 (+64.6%) | +135.24 (+70.4%) | +124.78 (+65.0%) |
| c3_n4 | c3_xor:A | rise | 96.6 | 37.78 | +4.74 (+12.5%) | +3.95 (+10.5%) | +8.02 (+21.2%) | +4.74 (+12.5%) |
| c3_n4 | c3_xor:A | rise | 329.4 | 46.15 | +5.53 (+12.0%) | +4.90 (+10.6%) | +8.83 (+19.1%) | +5.53 (+12.0%) |
| c3_n4 | c3_xor:A | fall | 96.6 | 34.19 | +3.86 (+11.3%) | +2.97 (+8.7%) | +6.95 (+20.3%) | +3.86 (+11.3%) |
| c3_n4 | c3_xor:A | fall | 329.4 | 44.07 | +3.57 (+8.1%) | +2.87 (+6.5%) | +6.71 (+15.2%) | +3.57 (+8.1%) |
| c3_n4 | c3_f4_nand:B | rise | 96.6 | 37.78 | +4.77 (+12.6%) | +3.95 (+10.4%) | +8.02 (+21.2%) | +4.77 (+12.6%) |
| c3_n4 | c3_f4_nand:B | rise | 329.4 | 46.15 | +5.55 (+12.0%) | +4.90 (+10.6%) | +8.83 (+19.1%) | +5.55 (+12.0%) |
| c3_n4 | c3_f4_nand:B | fall | 96.6 | 34.19 | +3.89 (+11.4%) | +2.97 (+8.7%) | +6.95 (+20.3%) | +3.89 (+11.4%) |
| c3_n4 | c3_f4_nand:B | fall | 329.4 | 44.07 | +3.59 (+8.1%) | +2.87 (+6.5%) | +6.70 (+15.2%) | +3.59 (+8.1%) |
| c3_n4 | c3_f3_inv:A | rise | 96.6 | 37.77 | +4.62 (+12.2%) | +3.95 (+10.5%) | +8.02 (+21.2%) | +4.62 (+12.2%) |
| c3_n4 | c3_f3_inv:A | rise | 329.4 | 46.14 | +5.44 (+11.8%) | +4.90 (+10.6%) | +8.82 (+19.1%) | +5.44 (+11.8%) |
| c3_n4 | c3_f3_inv:A | fall | 96.6 | 34.18 | +3.71 (+10.9%) | +2.97 (+8.7%) | +6.95 (+20.3%) | +3.71 (+10.9%) |
| c3_n4 | c3_f3_inv:A | fall | 329.4 | 44.06 | +3.47 (+7.9%) | +2.87 (+6.5%) | +6.70 (+15.2%) | +3.47 (+7.9%) |
| c3_n4 | c3_f2_mux:S | rise | 96.6 | 37.68 | +4.32 (+11.5%) | +4.07 (+10.8%) | +8.01 (+21.3%) | +4.32 (+11.5%) |
| c3_n4 | c3_f2_mux:S | rise | 329.4 | 46.05 | +5.25 (+11.4%) | +5.01 (+10.9%) | +8.82 (+19.2%) | +5.25 (+11.4%) |
| c3_n4 | c3_f2_mux:S | fall | 96.6 | 34.09 | +3.37 (+9.9%) | +3.11 (+9.1%) | +6.92 (+20.3%) | +3.37 (+9.9%) |
| c3_n4 | c3_f2_mux:S | fall | 329.4 | 43.98 | +3.24 (+7.4%) | +2.97 (+6.8%) | +6.68 (+15.2%) | +3.24 (+7.4%) |
| c3_n4 | c3_f1_aoi:A1 | rise | 96.6 | 37.57 | +4.26 (+11.3%) | +4.18 (+11.1%) | +7.99 (+21.3%) | +4.26 (+11.3%) |
| c3_n4 | c3_f1_aoi:A1 | rise | 329.4 | 45.96 | +5.22 (+11.4%) | +5.10 (+11.1%) | +8.81 (+19.2%) | +5.22 (+11.4%) |
| c3_n4 | c3_f1_aoi:A1 | fall | 96.6 | 33.99 | +3.28 (+9.7%) | +3.21 (+9.4%) | +6.89 (+20.3%) | +3.28 (+9.7%) |
| c3_n4 | c3_f1_aoi:A1 | fall | 329.4 | 43.90 | +3.16 (+7.2%) | +3.05 (+7.0%) | +6.65 (+15.1%) | +3.16 (+7.2%) |
