Test layout and extraction
==========================

The nets that werom reduces come from netbench, a small routed layout of the six driver cells on IHP SG13G2. OpenROAD-flow-scripts places and routes it, Magic extracts it with resistance, and werom extract writes the result as SPEF with the instance and net names of the routed netlist. That SPEF is committed as tests/cases/netbench.spef, the embedded sample that ``make run`` reduces, and CI builds it again and compares it byte for byte.

The design
----------

flow/designs/netbench/make_design.py writes the structural netlist (netbench.v) and the placement list (placement.tcl) from one table of instances and nets, so the two always agree. Both generated files are committed with it. There are five chains from an input port to an output port, each through all six cell types in a different order, so that every cell drives and loads a net and the timed paths of a later stage have all six in them. Side inputs are tied with their own sg13g2_tiehi or sg13g2_tielo beside the gate, chosen so that the chain propagates (for example B and C of a nand3_1 high when A carries the chain). A few extra loads hang on some nets to give fanouts of 2, 3, 4, 5 and 8. Their outputs are left open.

.. list-table::
   :header-rows: 1

   * - Net
     - Driver
     - Loads
     - What it is for
   * - c0_n1
     - sg13g2_inv_4
     - 3
     - 1 mm into three loads, the first wire-timing case
   * - c1_n1
     - sg13g2_buf_8
     - 8
     - high fanout spread over 650 µm
   * - c1_n2
     - sg13g2_xor2_1
     - 1
     - the longest straight run, 1.35 mm
   * - c1_n5
     - sg13g2_nand3_1
     - 1
     - an L of about 1.5 mm to the far corner
   * - c2_n1
     - sg13g2_nand3_1
     - 1
     - abutting cells, a few micrometres
   * - c3_n2, c4_n2
     - sg13g2_mux2_1, sg13g2_a21oi_1
     - 1 each
     - 800 µm side by side in adjacent rows, for coupling

These nine nets and c2_n4 and c3_n4 (fanouts 4 and 5) make the fixed sample of tests/cases/netbench_sample_nets.txt. The die is 1720 µm by 680 µm, so that nets run from a few micrometres to more than a millimetre.

The flow keeps the netlist as written. keep.tcl puts dont_touch on every instance and net before floorplanning, place.tcl places every instance and port where placement.tcl says (status FIRM, so that global and detailed placement leave them), and config.mk turns off port buffering, tie fanout repair, timing repair, gate cloning, pin swapping and antenna repair. No filler, decap or metal fill is inserted. Antenna repair stays off because Magic's extresist fails on the kit's antenna diodes. Left alone, the router puts every net on Metal2 and Metal3, so layers.tcl closes those two layers in a vertical band and Metal2 in a horizontal band, both free of cells, and nets that cross the bands climb to Metal4 and Metal5. ``werom check layout`` compares the routed netlist with netbench.v (instances, cells, connectivity and ports) and fails on any DEF component that is not in the source.

Extraction
----------

flow/magic/extract.tcl reads the flow's GDS with the kit's magicrc. The flow's via cells are flattened on reading, so each routed net is one node of the top cell, while the standard cells stay subcells. Magic extracts with resistance, and extresist runs with ``blackbox on``: without it, extresist skips every net that is not a labelled port of the top cell, because the devices that drive the nets sit in the subcells. In black-box mode the cells' own geometry stays out of the networks, which is what we want, because the cells' Liberty already holds their pin capacitance.

The GDS has no instance names. Magic numbers the subcells itself (sg13g2_inv_4_5) and writes each one's transform in its use record. werom extract computes the same transform from each DEF component's origin, orientation and LEF size and matches the two, and every subcell and every component must find its partner. A resistor network belongs to the DEF net whose pins (Magic's sg13g2_inv_4_5/A, or a port label) it holds, and two nets in one network are an error.

The capacitance of a net is taken from the .ext file, not from the .res.ext file.

.. list-table::
   :header-rows: 1

   * - Part
     - Source in the .ext file
     - Written as
   * - Substrate
     - the net's node record, plus the capacitance adjustments of its merge records
     - grounded capacitors on the network's nodes
   * - Coupling to another signal net
     - every cap record between the two nets, summed per pair
     - coupling capacitors in both nets' sections
   * - Coupling to VDD, VSS or a node inside a cell
     - cap records with the other end on no signal net
     - grounded, with the substrate

extresist puts nodes only where a wire breaks, at a via, a branch or a change of width, so a straight run of a millimetre comes out as one resistor. Every resistor longer than 50 µm is therefore cut into equal pieces with new nodes along it, before any capacitance is placed. Without the cut, c1_n2 would be one 1344 µm resistor of 591 Ω with its capacitance at its two ends, about 10% fast against a distributed line. Each port must have a node of its own within 1 µm of its DEF pin, or werom extract fails, because a port attached to the nearest cell pin would lose the wire between them.

The merge adjustments are negative. They remove the part of the routing that lies on a cell's own pin shapes, which Magic counts once in the cell and once in the top cell. A pair whose cap records sum to zero or less is folded into the ground part. The grounded total is spread over the nodes in proportion to the wire length that meets at each node (half of each adjacent resistor's length, from the node coordinates). The plan spread it by the node capacitances of the .res.ext file, which on the probe held the coupling part, but in black-box mode those values are a few attofarads a net and follow nothing we could use. A coupling pair is spread in the same proportion over the nodes that lie within 5 µm of the neighbour's wires (or the nearest ones, where none does), and each capacitor's far end is the neighbour's node nearest to it. A zero-ohm resistor joins its two ends, unless both are pins, in which case it is written as 1 mΩ.

``werom check extraction`` holds every net of the SPEF to substrate plus coupling of the .ext file within 0.1%, computed again from the .ext file alone, and requires the pins of each net to be exactly those of the routed netlist. It also compares each net's total with the OpenRCX SPEF of the same flow run. The median of werom over OpenRCX must lie between 0.9 and 1.1, and a net outside 0.8 to 1.25 is named in the report.

Measured
--------

``make layout`` took 1 min 49 s on two cores (taskset -c 4,5, at commit 268cd60 with the Makefile of this change), of which the flow is most. CI prints the stage time of every run.

The OpenRCX median misses its limit. Over all 80 nets it is 1.270. Over the 53 nets under 2 fF it is 1.388, because Magic counts the coupling of short pin-access wires to the cells' internal nodes and to each other, which OpenRCX leaves out (the two tie nets of c2_aoi run 2.5 µm side by side on Metal3 over the cell, with 0.48 fF between them in Magic and 0.21 fF in OpenRCX). Over the 27 larger nets it is 0.890. There the reference is the one that is off: a 2-D field solve of isolated wires in the kit's own stack (its ITF file, werom fieldsolve, reports/wire_capacitance.txt) agrees with Magic's rules within 1% to 3% on Metal2 to Metal5, while OpenRCX's rules are 14% to 33% high and barely fall with height. c1_n2, nearly all one Metal5 run, comes to about 82 fF by the field solve, 81.0 fF in our SPEF and 106.2 fF in OpenRCX's. The miss stands in signoff/pending as werom:miss:extraction-rcx-median, and reports/extraction_netbench.txt names the nets outside 0.8 to 1.25.

OpenSTA reads the SPEF without a warning and annotates all 80 nets. Until our Liberty holds every cell of the layout, that run takes all cells from the kit's typical Liberty, because reading ours beside the kit's makes OpenSTA warn about the pg_pins that only ours has.
