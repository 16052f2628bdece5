# Generated nets

These are single-net SPEF files that we wrote to stress the reduction on shapes that real routing produces now and then: several branches at the driver pin, a long comb of equal segments, a very fine line and a wide spread of resistances. tests/cases/make_nets.py writes them with a fixed seed per case, so rerun it rather than editing a file (`.venv/bin/python tests/cases/make_nets.py`). tests/test_real_nets.py reduces each net at orders 2, 6 and 12 with 2 fF at every sink, and checks that the files still match the script.

Wire pieces of the random trees are 1 to 12 µm on Metal1 (0.84 Ω and 0.165 fF per µm), Metal2 (0.44 Ω, 0.169 fF) or Metal3 (0.44 Ω, 0.160 fF), and one in ten adds a 4.5 Ω via. These are the round values of make_sample_spef.py, not kit data. Every piece puts half its capacitance on each end. The files use 1 OHM and 1 FF, so the numbers in them are ohms per segment and fF per node.

| Case | Nodes | Sinks | Shape |
|---|---|---|---|
| tree_2000_three_branches | 2000 | 1 | three branches at the driver pin (436, 1000 and 563 nodes), the sink at the end of the 436-node branch |
| tree_200_short_branch | 200 | 4 | an 11-node branch to one sink at the pin, and a 188-node branch with three sinks |
| tree_600_four_branches | 600 | 8 | four branches at the pin |
| tree_1000_five_branches | 1000 | 9 | five branches at the pin |
| sink_at_driver | 50 | 4 | two branches, and one sink tied to the driver pin by a 0.01 Ω contact |
| small_5_resistors | 6 | 2 | random tree, a sink at every leaf |
| small_6_resistors | 7 | 3 | random tree, a sink at every leaf |
| small_20_nodes_a | 20 | 11 | random tree, a sink at every leaf |
| small_20_nodes_b | 20 | 10 | random tree, a sink at every leaf |
| comb_2_ohm | 2000 | 200 | spine of 1000 nodes with a 5-node tooth at every fifth node, 2 Ω and 0.75 fF per segment |
| comb_2p2_ohm | 2000 | 200 | the same comb with 2.2 Ω segments |
| wide_range | 15 | 2 | a line of 1e9 Ω at the driver, then one resistor of each decade from 1e-3 to 1e8 Ω in random order (0.5 fF per segment), with a via to the second sink halfway |
| line_10000 | 10000 | 1 | 1 mm of Metal2 in equal pieces (0.044 Ω, 0.0169 fF) |
| line_100000 | 100000 | 1 | the same wire in 0.0044 Ω pieces, written at test time only because the file is 7 MB |

SPEF cannot put two pins on one node, so sink_at_driver uses the contact instead. The test also reduces the net with that sink moved onto the driver node itself.
