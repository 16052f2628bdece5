Wire timing
===========

A wire's delay is the 50% time at a sink minus the 50% time at its driver pin, for the waveform that the real driver produces on the real net. werom drives each reduced net with a current-source model (CSM) of its driver cell and writes the result as SDF INTERCONNECT entries, with the sink slews in a Tcl file for OpenSTA.

Current-source models
---------------------

``werom characterise`` writes, beside each corner's Liberty, a file werom_sg13g2_CORNER.csm.json with a model of every driver arc: each related pin, in each of its side states, to each output.

A cell is cut into stages, its channel-connected components: transistors joined through their sources and drains, with the rails left out. A stage's output is a node of the component that is a gate of another stage or an output pin. An arc's stages are those whose output switches when the related pin does, found from two DC operating points with the side inputs at their levels. An input of a stage that switches is a table axis, and one that does not is held at its DC level. Most stages have one switching input. mux2_1's select path and xor2_1 with B low have a stage with two, so their tables have three axes.

Each stage gets its output current I(v_in, v_out) from a DC sweep of a deck that holds that stage's transistors alone, with sources on its gates and its output. The grid runs from −0.1 V to VDD + 0.1 V on every axis, because a long net overshoots the rails. Each stage also gets a capacitance from its output to ground and a Miller capacitance from each switching input to its output.

The file holds, in werom's units (V, mA, fF, ps):

============  =====================================================================================
Key           Contents
============  =====================================================================================
corner, vdd   the corner's name and supply
arcs          a list, one entry per cell, related pin, pin and side state
arc           cell, related, pin, when (list of [pin, level]), sense, stages in order from the input
stage         output (node name), inputs (switching node names, the related pin first), axes (one
              list of volts per input, then one for the output), current (nested lists, mA into the
              output node), c_out (fF), c_miller (fF, one per input)
============  =====================================================================================

Integration
-----------

werom/driver.py integrates the stages and the net together. The net's driving-point model is Ŷ(s) = D + Σ k_j/(s − p_j), the charge drawn per volt, so the current into the net is the time derivative of D·v + Σ k_j·x_j with dx_j/dt = p_j·x_j + v. Each stage's output obeys

    (c_out + Σ c_miller + D_net) dv/dt = I(v_in, v) + Σ c_miller dv_in/dt − i_net

where D_net and i_net belong to the last stage only. The sink waveforms follow from the pin waveform through each H_k. Delay and slew are measured as in werom/response.py. The input of each driver is the waveform werom computed at that pin for the net upstream, and only primary inputs get ramps.

Receivers
---------

A switching receiver draws little charge until its input passes the middle of the swing, and then the Miller charge of its own output arrives. A sg13g2_inv_4 A pin at typ draws 8.5 fF over the first half of a 100 ps edge and 15.9 fF over the second, against 12.2 fF over the whole swing. One lumped value cannot serve both halves: the full-swing value makes wire delays long on nets with many receivers, and the first-half value makes the slews fast. werom therefore reduces each net twice, with every receiver pin at its charge before the middle of the swing (early) and after it (late), both from our own ngspice runs of the receiver in the side state the ties give it (werom/receivers.py). The driver runs on both models, and each sink's waveform is the early one up to its 50% point, followed by the late one moved in time so that its own 50% point falls there. The wire delay is the early model's, and the slew comes from the stitched waveform. Liberty's receiver_capacitance1 and receiver_capacitance2 describe the same split.

Views
-----

werom/sdf.py writes SDF 3.0, one file per corner, with an INTERCONNECT entry per driver and load pin, rise and fall, each a min:typ:max triple over the driver's arcs at the waveforms that reach them. Tie nets get an entry too, the wire's response to a step from the tie cell, so that every wire of the design is annotated. The Tcl file holds two ``set_assigned_transition`` lines per sink pin and edge, one with -min and one with -max, the least and the largest sink slew over the same arcs, in the library's time unit (ns).

OpenSTA takes the min value of an INTERCONNECT triple for min analysis and the max for max analysis, and ignores typ. The Tcl file must be sourced before any ``set_cmd_units -time ps``. The read-back uses ``get_property`` on the timing edge from driver to load (delay_min_rise and so on) and on the load pin (slew_min_rise and so on), and ``report_annotated_delay -net -from_in_ports -to_out_ports -report_annotated -report_unannotated`` for the annotation.

Measured so far
---------------

``make check-sdf`` times netbench at typ with the CSM of each driver and compares what OpenSTA takes from our SDF and Tcl with transistor-level runs of its five chains from the primary inputs (60 ps ramps), and werom's driver model with single-driver runs of the wire cases N1 to N4 (inv_4 and buf_8, 50 ps and 400 ps). In its first run, with each receiver lumped at its full-swing pin charge, 109 of 528 figures missed max(5%, 2 ps). The worst wire delay was 145% of the bound (c1_n1 to c1_f7_nand/C, 23.2 ps against 20.3 ps) and the worst sink slew 219%.

Two causes stand out. A receiver is lumped at its pin charge over the full swing, but a switching inv_4 A draws 8.5 fF up to its 50% point and 15.9 fF after it, because the Miller charge of its own output comes late. The wire delays to the 50% points therefore come out long on nets with many receivers, while a lumped value taken up to the 50% point makes the slews fast instead (165 misses). The CSM of multi-stage and stacked cells also runs fast, by up to 11% on delay and 23% on slew (buf_8), against 1% for inv_4 and nand3_1. With the receivers split at the middle of the swing, 61 of 528 figures miss, 59 of them sink slews of nets driven by stacked or multi-stage cells, and the worst wire delay is 200% of the bound (c1_n5 at c1_inv/A, falling, 43.1 ps against 47.9 ps, driven by nand3_1 on 100 fF of wire). The gate stays out of CI until the driver models are fixed, and the SDF stays out of ``make run``.
