# RLC cases

These circuits try werom on networks of the kind in section 5 of "Stable and Passive Reduced-Order Models Based on Partial Padé Approximation Via the Lanczos Process": a PEEC-like circuit that is almost lossless LC and a 64-pin package. make_rlc_cases.py writes peec.sp and package.sp with a fixed seed, so rerun it rather than editing them. ladder.sp is written by hand and is small enough for the tests of `werom cases report`. The report of the committed cases is reports/rlc_cases.txt.

| Case | Unknowns | R, C, L, K | Driver | Sinks | s0 | Order | Band |
|---|---|---|---|---|---|---|---|
| peec.sp | 427 | 1, 387, 212, 2039 | in | f8_14, f16_12 | 2π · 1 GHz | 60 | 0 to 5 GHz |
| package.sp | 1957 | 743, 1276, 640, 1280 | p01_b | p01_n10, p02_n10 | 2π · 3 GHz | 80 | 0.1 to 10 GHz |

The files are plain SPICE decks without sources or analyses, read by werom/netlist.py. The settings sit in `* werom:` comments, with s0 and the band as angular frequencies in 1/ps (1 GHz is 6.283e-3 /ps). The ideal voltage source of the reduction is placed at the driver node.

## PEEC comb

A comb of top-metal wire, 10 µm wide and 3 µm thick, is cut into cells: a trunk of 16 cells of 200 µm along x and, at every trunk node, a finger of 10 to 14 cells of about 400 µm along y. Each cell is one inductor, and its self and mutual partial inductances come from the Neumann integral of filaments (the bar's geometric mean distance stands in for the spacing in its own term). Parallel cells up to 600 µm apart are coupled. Each node gets half the ground capacitance of the cells it touches, and neighbouring fingers get a small side capacitance. The comb is driven through a 100 Ω resistor from node in, and nothing else is lossy, so the modes are damped by that resistor alone. The 16 pole pairs below 5 GHz lie between 1.55 and 4.57 GHz, with damping ratios from 2e-2 down to 4.6e-6. Two of them (3.28 and 4.27 GHz) are closer to the axis than werom's gate allows.

The comb is a tree because werom's assembly refuses a loop of inductors, whose currents have no DC solution. A real PEEC mesh of a plate has such loops.

## Package

Each pin is 10 sections of series R and L from the board (node b) to the die pad, with capacitance to the ground plane and to the next pin at every section and mutual inductance to the first and second neighbours (coupling factors near 0.4 and 0.18, weaker around the corners). Pins have 2 to 4 nH and 50 to 120 mΩ, longest at the corners, and 0.2 to 0.35 pF to the plane. Pins 1, 2, 17, 18, 33, 34, 49 and 50 carry signals, the odd pins among the rest are VSS and the even ones VDD, and both supply planes of the board are AC ground. On the die the VSS and VDD pads sit on resistive rings with 20 pF of decoupling (0.2 Ω ESR) at every VDD pad and four 20 Ω core loads between the rings. Every signal pad has 0.4 pF and a 5 kΩ bias resistor to VSS, and the other signal pins see 50 Ω on the board.

The bias resistors and core loads matter to werom beyond their physics. Its assembly asks every node for a DC path to the driver through resistors and inductors, and a path through ground does not count, so the rings would otherwise be refused (see the expected failure in tests/test_netlist.py).

Driving-point function here means Ŷ = (Y − Y(0))/s at pin 1 (see doc/design.rst), whose right-half-plane zeros are the unstable poles of the input impedance. The two sinks give the paper's pin 1 external-to-internal transfer and the crosstalk to pin 2.

## Check in ngspice

Each case was run once in ngspice 45 (one thread) with an ideal source at the driver: an operating point at 1 V, a step of 10 ps rise over 5 ns, and an AC sweep of 51 points from 0.1 to 10 GHz.

| Case | DC at the sinks | Step response | AC against werom's direct solves |
|---|---|---|---|
| peec.sp | 1 V and 1 V, no source current | both sinks rise with 100 Ω × 16.4 pF = 1.64 ns to 0.93 V at 4 to 5 ns, ringing to at most 1.036 V | within 3e-9 of the largest value, Y within 6e-10 |
| package.sp | 0.99998 V and 9.5e-8 V, 0.2 mS into pin 1 | pin 1 pad overshoots to 1.89 V at 0.14 ns and settles to 1 V, crosstalk to pin 2 peaks at 0.29 V and decays to 0 | within 1.4e-9, Y within 5e-10 |

ngspice accepted both inductance systems and only noted that couplings left out are taken as zero.
