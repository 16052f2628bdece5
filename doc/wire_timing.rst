Wire timing
===========

A wire's delay is the 50% time at a sink minus the 50% time at its driver pin, for the waveform that the real driver produces on the real net. werom drives each reduced net with a current-source model (CSM) of its driver cell and writes the result as SDF INTERCONNECT entries, with the sink slews in a Tcl file for OpenSTA.

Current-source models
---------------------

``werom csm`` writes, beside each corner's Liberty in build/lib/CORNER, a file werom_sg13g2_CORNER.csm.json with a model of every driver arc: each related pin, in each of its side states, to each output.

A cell is cut into stages, its channel-connected components: transistors joined through their sources and drains, with the rails left out. A stage's output is a node of the component that is a gate of another stage or an output pin. An arc's stages are those whose output switches when the related pin does, found from two DC operating points with the side inputs at their levels. An input of a stage that switches is a table axis, and one that does not is held at its DC level. Most stages have one switching input. mux2_1's select path and xor2_1 with B low have a stage with two, so their tables have three axes.

Each stage gets its output current I(v_in, v_out) from a DC sweep of a deck that holds that stage's transistors alone, with sources on its gates and its output. The grid runs from −0.1 V to VDD + 0.1 V on every axis, because a long net overshoots the rails.

The stage's charges come from small-signal AC runs at 1 GHz on the same grid. At each point we excite the output and each input in turn and read the current through every source, which gives the stage's capacitance matrix there. The stage's internal nodes are left free, so a stack node behind a conducting transistor shares its charge with the output and passes on the charge that an input couples into it. On a21oi_1 A1 and xor2_1 A with B high most of the input's Miller charge reaches the output this way, and with those nodes tied the driver came out 6% to 11% fast in cell delay. The frequency is near the pace of an edge, so that a node behind a transistor that is barely on stays apart from the output, as it does while the output switches. At 1 MHz such a node followed the output through gigaohms, and the stacked arcs came out up to 4.5% slow in pin slew. Each row of the matrix is turned into a charge table, the least-squares function whose differences along the axes match the measured capacitances, so that the driver conserves charge around any path. That gives the output's charge Q(v_in, v_out) and one input charge per input, the charge that the stage's gates draw from the node driving them.

The gates of an arc's later stages are measured with those stages, as their input charge, and not in the earlier stage's output charge. Transistors outside the arc's stages whose gate is a stage output stay in that stage's deck, with their other nodes held halfway between the two operating points. Extracted wiring from the output to a node other than an input goes into the output's charge as a capacitance to ground, wiring to an input as a Miller capacitance, and wiring on internal nodes goes into the deck.

The file holds, in werom's units (V, mA, fF, fC, ps):

============  =====================================================================================
Key           Contents
============  =====================================================================================
corner, vdd   the corner's name and supply
arcs          a list, one entry per cell, related pin, pin and side state
arc           cell, related, pin, when (list of [pin, level]), sense, stages in order from the input
stage         output (node name), inputs (switching node names, the related pin first), axes (one
              list of volts per input, then one for the output), current (nested lists, mA into the
              output node), charge (nested lists on the same axes, fC at the output),
              input_charge (one such table per input, fC at that input), c_out (fF), c_miller (fF,
              one per input)
============  =====================================================================================

c_out and c_miller are the means of the output's capacitances over the grid inside the rails, for reading at a glance. The output's whole capacitance is c_out + Σ c_miller. A mean Miller capacitance more than 1e-4 fF below zero fails the run, and a smaller one is written as 0 fF. A single point may come out slightly negative, because a stack's transconductance charges a free internal node, and it stays in the charge table as measured.

Integration
-----------

werom/driver.py integrates the stages and the net together. The net's driving-point model is Ŷ(s) = D + Σ k_j/(s − p_j), the charge drawn per volt, so the current into the net is the time derivative of D·v + Σ k_j·x_j with dx_j/dt = p_j·x_j + v. Each stage output is a node whose charge is its own stage's charge plus the input charge of every later stage that it drives:

    d/dt [ Q_k(v_in, v_k) + Σ_m Q_in,m(v_in,m, v_m) ] = I_k(v_in, v_k) − i_net

where the net's current belongs to the last stage only. On buf_8, for example, net1 holds the first inverter's drain charge and the output inverter's gate charge, and the latter moves with X as well as with net1. Without that Miller charge on net1 the pin slew of buf_8 came out 15% to 28% fast on 20 fF.

The step is TR-BDF2 in charge form. A single-stage arc solves its stage exactly along the output axis of its tables, which are linear between knots. An arc with more stages is solved by Newton's method on all its nodes together, because the input charges couple each node to the later ones. The Jacobian comes from the tables' cells, and a step whose Newton iteration does not settle within 30 iterations is taken again at a fifth of its length.

A file without charge tables, from before they were written, still loads. Its stages get charges from the constant capacitances, the output c_out·v + Σ c_miller·(v − v_in) and each input −c_miller·v_m. The earlier stage's c_out then already holds the later stage's gate capacitance, so only the coupling to v_m is added.

The sink waveforms follow from the pin waveform through each H_k. Delay and slew are measured as in werom/response.py. The input of each driver is the waveform werom computed at that pin for the net upstream, and only primary inputs get ramps.

Against ngspice (werom/netrun.py at 22afdbc) on the lumped loads (20 fF and 200 fF) and on N1 to N4 with their receivers replaced by the Liberty pin capacitance that the reduced nets hold, every arc of the six cells at typ, with 50 ps and 400 ps input slews and both edges, is within these bounds:

===============  ===================  ======================
Figure           Bound                Largest error
===============  ===================  ======================
cell delay       5%                   2.7%
pin slew         5%                   3.1%
wire delay       max(5%, 2 ps)        19% of the bound
sink slew        max(5%, 2 ps)        60% of the bound
===============  ===================  ======================

With the real receiver cells on the nets the errors are larger, up to 14% in cell delay on N3 and 4.6 times the bound in wire delay on N1 with a weak driver. That comes from the receivers, whose input charge moves with their own output switching while the reduced net holds a constant pin capacitance, and not from the driver model.

Receivers
---------

A switching receiver draws little charge until its input passes the middle of the swing, and then the Miller charge of its own output arrives. A sg13g2_inv_4 A pin at typ draws 8.5 fF over the first half of a 100 ps edge and 15.9 fF over the second, against 12.2 fF over the whole swing. One lumped value cannot serve both halves: the full-swing value makes wire delays long on nets with many receivers, and the first-half value makes the slews fast. werom therefore reduces each net twice, with every receiver pin at its charge before the middle of the swing (early) and after it (late), both from our own ngspice runs of the receiver in the side state the ties give it (werom/receivers.py). The driver runs on both models, and each sink's waveform is the early one up to its 50% point, followed by the late one moved in time so that its own 50% point falls there. The wire delay is the early model's, and the slew comes from the stitched waveform. Liberty's receiver_capacitance1 and receiver_capacitance2 describe the same split. A receiver whose side inputs are not all tied is measured in every state they allow, and the design is timed twice: with every such receiver at its least charge for the min of the SDF triple and the -min slew, and at its largest for the max.

Views
-----

werom/sdf.py writes SDF 3.0, one file per corner, with an INTERCONNECT entry per driver and load pin, rise and fall, each a min:typ:max triple over the driver's arcs at the waveforms that reach them. Tie nets get an entry too, the wire's response to a step from the tie cell, so that every wire of the design is annotated. The Tcl file holds two ``set_assigned_transition`` lines per sink pin and edge, one with -min and one with -max, the least and the largest sink slew over the same arcs, in the library's time unit (ns).

OpenSTA takes the min value of an INTERCONNECT triple for min analysis and the max for max analysis, and ignores typ. The Tcl file must be sourced before any ``set_cmd_units -time ps``. The read-back uses ``get_property`` on the timing edge from driver to load (delay_min_rise and so on) and on the load pin (slew_min_rise and so on), and ``report_annotated_delay -net -from_in_ports -to_out_ports -report_annotated -report_unannotated`` for the annotation.

Measured so far
---------------

``make check-sdf`` times netbench at typ with the CSM of each driver and compares what OpenSTA takes from our SDF and Tcl with transistor-level runs of its five chains from the primary inputs (60 ps ramps), and werom's driver model with single-driver runs of the wire cases N1 to N4 (inv_4 and buf_8, 50 ps and 400 ps). In its first run, with each receiver lumped at its full-swing pin charge, 109 of 528 figures missed max(5%, 2 ps). The worst wire delay was 145% of the bound (c1_n1 to c1_f7_nand/C, 23.2 ps against 20.3 ps) and the worst sink slew 219%.

Two causes stood out. A receiver was lumped at its pin charge over the full swing, but a switching inv_4 A draws 8.5 fF up to its 50% point and 15.9 fF after it, because the Miller charge of its own output comes late. The wire delays to the 50% points therefore came out long on nets with many receivers, while a lumped value taken up to the 50% point made the slews fast instead (165 misses). The CSM of multi-stage and stacked cells also ran fast, by up to 11% on delay and 23% on slew (buf_8), against 1% for inv_4 and nand3_1.

With the receivers split at the middle of the swing and the charge tables and coupled stages above, the drivers agree with ngspice within 2.7% on cell delay and 3.1% on pin slew when the receivers are linear. ``make check-sdf`` at d4ece00 (reports/sdf_typ.txt) then misses on 62 of 528 figures: one wire delay (c1_n5 at c1_inv/A, 154% of the bound) and 61 sink slews, the worst 330% (c4_n1 at c4_aoi/B1). A fresh review showed with transistor-level drivers that the stitched receiver itself misses by up to 6.6 times the bound on nets with many receivers or heavily loaded ones (review X1 to X4 in doc/design_review.rst). The receivers must therefore become part of the integration, with the sinks as ports of the reduced model, before the gate can pass. Until then the gate stays out of CI and the SDF out of ``make run``.
