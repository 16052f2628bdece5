Design of the reduction
=======================

A net goes from SPEF to sparse matrices, through PVL to a tridiagonal matrix per transfer function, through the partial Padé update when a pole or zero is misplaced, and out as poles, residues and a direct term. The method is the one of "Stable and Passive Reduced-Order Models Based on Partial Padé Approximation Via the Lanczos Process", sections 2 to 4. This note gives the decisions that the paper leaves open and the places where we changed the first plan after its review (doc/design_review.rst).

Units
-----

Inside werom every quantity is in kΩ, fF, nH, ps, mS, mA and V. R·C and L/R then come out in ps, and the matrices of an on-chip net hold numbers near one. Poles are in 1/ps.

Step 1: assembly
----------------

werom/spef.py reads a net and werom/mna.py writes its modified nodal equations. The unknowns are the node voltages, the inductor currents and the current of an ideal voltage source at the driver pin. Coupling capacitors are grounded at their far end, and each sink gets its receiver's pin capacitance. SPEF has no end marker, so a file cut just after the ``*END`` of a net still reads without the nets that followed, and werom reduce prints the count of nets read so that such a loss can be seen.

Each sink k has the transfer function H_k(s) = V_k/V_drv. The driving-point function is reduced as

    Ŷ(s) = (Y(s) − Y(0))/s = −l_y^T (G + sC)^-1 C G^-1 b

at every expansion point s0, with the start vector r = −(G + s0·C)^-1·C·G^-1·b. On an RC net Y(0) = 0 and Ŷ is the charge drawn per volt, whose value at s = 0 is the total capacitance. The capacitance of the driver node itself becomes the direct term of Ŷ, so it stays a capacitor at any s0. Y(0) is kept beside the model as a conductance. The first plan reduced Y itself at s0 > 0, which cannot hold a term in s (review case S2).

A net whose pins all sit on one node is lumped. It is written as H_k = 1 and a single capacitor, with no Lanczos run.

With an ideal source at the driver pin, the net falls apart at that node into branches that do not see each other, so each sink's H_k is reduced on the branch that holds it, with the driver node as its source. Resistors, capacitors between two nodes, inductors and their mutuals tie nodes into one branch. A sink on the driver node itself has H = 1 and no Lanczos run. Ŷ is still reduced on the whole net. Reducing H_k on the whole net gave the process start vectors that lived in different branches, which shrank the cosines into false serious breakdowns and let the other branches' slow poles into the model with residues near 1e-17.

Every solve of G + s0·C is checked by its residual against the assembled matrix, row by row relative to \|M\|·\|x\| + \|b\| (rows below 1e-3 of the largest are measured against that floor, because an exactly zero component comes out as round-off). A solve that misses 1e-13 is refined from the LU, at most five times, and then fails with the net and a 1-norm condition estimate of the matrix. The estimate comes from the LU alone (onenormest), never from the vectors being checked. Where the smallest conductance at a node is lost in the rounding of the largest (eps times their ratio over 1e-6), the net is refused with the node and the condition named, because KCL there no longer holds in double precision: 1e9 Ω beside 1e-3 Ω gave H(0) = 1.00005 from the stored G itself, and no refinement can repair that.

Step 2: PVL
-----------

We use the trivial factorisation: A = −(G + s0·C)^-1·C, r = (G + s0·C)^-1·b and l = c, with one sparse LU per branch and one for the whole net. The two-sided Lanczos process keeps v_j and w_j at unit norm and biorthogonalises each new pair twice against every earlier pair. The recurrence coefficients form T_n, and

    H_n(s0 + σ) = (l^T r)·e1^T (I − σ·T_n)^-1 e1.

The order asked is capped at the count of the function's energy-storing unknowns (nodes other than the driver with capacitance, and inductor currents) plus one row for a pole at infinity. A model is called exact only when the Exact test fires, never because the cap was reached.

The process ends in one of four ways.

.. list-table::
   :header-rows: 1

   * - End
     - Test at the step that would give v_(j+1)
     - Result
   * - full
     - the order asked is reached
     - model of the order asked
   * - exact
     - A·v_j or A^T·w_j has less than 1e-10 of its norm outside the span of the vectors so far, or the cosine of w and v is below 1e-13 and the model agrees with direct solves of the full function to 1e-9 of its largest value over the band
     - exact model of order j
   * - converged
     - the cosine is below 1e-13 and the order j model agrees with order j − 1 to 1e-6
     - model of order j, with the order asked beside it
   * - serious breakdown
     - the cosine is below 1e-13 without either agreement
     - an error naming the step

The agreement is measured at s0 and at 13 points on the imaginary axis over six decades around the slowest pole of the model, relative to the largest value there. Direct solves cannot be trusted past eps times the condition of G + s0·C, so the 1e-9 of the exact end rises to 100·eps times the condition estimate where that is larger, and never above 1e-6 (a tie net of netbench matched its full function to 1.7e-9 at a condition of 2.5e6). The comparison with direct solves was added for the symmetric two-sink net of review case S5, whose order 2 model is exact while w^T v vanishes at step 3. The exhaustion of a Krylov space is measured against orthonormal bases of V and W, kept beside them. On a balanced tree the cosines fall to about 1e-11, and the oblique projection then amplifies round-off so much that the old test on the biorthogonalised vector never fired (review case T2).

Step 3: poles, zeros and residues
---------------------------------

With T_n = S·diag(λ_j)·S^-1 the poles are p_j = s0 + 1/λ_j and the residues k_j = −(l^T r)·(e1^T s_j)(ŝ_j e1)/λ_j. An eigenvalue with \|λ_j\| ≤ 1e-12·\|T_n\| is a pole at infinity and adds its weight to the direct term D, so H = D + Σ k_j/(s − p_j). The 1e-12 rises with the operator's round-off as the exact end's bound does. A run that reaches its cap has one row more than the network has finite poles, and that row is the pole at infinity: its eigenvalue comes out near 1e-8 of \|T\| rather than zero (a false pole near +1e8/ps on gcd's nets at order 12), so the smallest eigenvalue of such a run is placed at infinity when it lies below 1e-6 of \|T\|. The zeros are s0 + 1/λ' over the eigenvalues λ' of T_n without its first row and column.

.. list-table::
   :header-rows: 1

   * - Class
     - Test (δ = 1e-4)
     - Handling
   * - unstable
     - Re p ≥ 0
     - always moved
   * - marginal
     - −δ·\|p\| < Re p < 0
     - moved on request, and always when Re p > −δ·\|p\|/2
   * - stable
     - Re p ≤ −δ·\|p\|
     - kept

Right-half-plane zeros are moved only for the driving-point function. A sink's transfer function may have them without harm, so they are reported and left.

Step 4: the partial Padé update
-------------------------------

Algorithm 1 finds x with T̂ = T + x·e_n^T holding the prescribed poles and T̂' = T' + x'·e_(n−1)^T the prescribed zeros, x being nonzero only in its last m places. Each prescribed value gives the row e_n^T (θI − T)^-1, scaled to unit norm, which tends to the left eigenvector as θ nears an eigenvalue of T. A conjugate pair gives the real and imaginary parts of one complex row, so x is real by construction. The condition number of the scaled system must stay below 1e7, or the update fails with the number printed.

The default prescription reflects a pole to −max(\|Re p\|, δ·\|p\|) + i·Im p. The package rule of the paper's section 5.2 can be chosen instead. Either real part is then raised, where needed, to δ·\|Im p̂\|/√(1 − δ²), so that the new pole lands in the stable class and not a hair short of it (review case T4).

Algorithm 2 then checks every pole of T̂, the prescribed ones included, and for a driving-point function every zero too. Each prescribed value must be an eigenvalue of T̂ to 1e-8 of \|T̂\|. Measured against the target alone, a far zero (+1.2e12/ps on a port net of netbench) was held to an accuracy no eigensolver gives. A pole with Re p > −δ·\|p\|/2, or a right-half-plane zero of Ŷ, that does not sit at one of the targets is added to the prescribed set (so an update that leaves a far pole where it was fails, although its tiny eigenvalue would pass the placement test), and the update is redone from the original T with the whole set, at most five times. The zero recheck was added for review case S3, where reflecting a pole pair created a zero near +9.

Step 5: the moment check
------------------------

The model must match the first 2n − m moments about s0. Explicit moments cannot show this at high j, so the check has three parts.

1. W^T V is diagonal and W^T A V = D·T, the recurrences A·V(:, 1..n−1) = V·H(:, 1..n−1) and A^T·W(:, 1..n−1) = W·H'(:, 1..n−1) hold, A^T is the transpose of A, and v1 and w1 are parallel to r and l. Each product is normalised per pair, by \|w_i\|·\|A·v_j\| for the projection and by the column's own \|A·v_j\| for the recurrences. H and H' hold every coefficient the right and the left process used, rebiorthogonalisation included. The recurrences were added for review case S4, where wrong Krylov vectors passed the projected relations. Rebuilding the left coefficients as D^-1 T^T D and leaving the rebiorthogonalisation out multiplied round-off by the ratio of the cosines: 3e-8 on a line of 1e4 nodes and 5e-8 on the balanced tree of review case T2, where the coefficients the process used hold to 1e-13. The products A·v_j and A^T·w_j are the ones the process formed and kept, so the recurrences hold the process to what it did. The transpose is probed on three random pairs (fixed seed) as y^T(A·x) against (A^T·y)^T·x, so that an operator whose A^T multiplies and solves in the wrong order fails. The probe applies the operator afresh, and so does part 3. The bound is 1e-10, raised only to 100·eps times the LU's condition estimate and never above 1e-6.
2. T is unreduced tridiagonal, each coupling against 1e-10 of its own column or row (as the Exact end measures a new vector against its product), and T̂ − T is zero outside rows n − m + 1 to n of its last column.
3. The explicit moments l^T A^j r and (l^T r)·e1^T T̂^j e1 agree to 1e-8 for every j below 2n − m with j ≤ 1, and for higher j below 2n − m while the fastest pole still holds more than 1e-6 of the moment.

The report prints e_(2n−m) for information.

Before the process starts, m0 = l^T r is held to the same value found without the start vectors, to 1e-9 (raised by round-off like the other bounds): Ŷ(s0) = (Y(s0) − Y(0))/s0 from Y itself at s0 > 0, and the total capacitance at s0 = 0 on a net without a path to ground. Every sink of such a net must also settle at H(0) = 1 to 1e-9 on the stored G. Parts 1 to 3 measure the model against l^T A^j r and so cannot tell when r itself belongs to another function (a start vector taken from G + s0·C instead of G reduces (Y(s) − Y(s0))/(s − s0) and passes all three).

Every function is also compared with direct solves of the full network at s = 0 and at five points on the imaginary axis from its slowest to its fastest pole, and the largest difference relative to the largest value there goes into models.json and the report as the band error. A ghost pole or a lost moment then shows as a number, not only as a pass.

The net is the unit of writing. A failure in any of its functions (a breakdown, an update that cannot be placed, a failed check, a refused scaling) is recorded with the net, the function and the message, the net is left out of what is written, the other nets are still reduced and written, and the command exits nonzero at the end. models.json and report.txt are written to a temporary name and renamed, each names the run that made it (its id, command line, host and input file with size and time), and a lock file in the output folder refuses a second run while one holds it. A lock whose process is gone is taken over.

Responses and the step comparison
---------------------------------

werom/response.py gives step, ramp and frequency responses in closed form from the poles, residues and direct term. A ramp from 0 to 1 over its rise time is the difference of two unit-ramp responses, each D·t + Σ k·(e^(pt) − 1 − pt)/p², with the small-argument series where \|pt\| is tiny. Delay runs from the input's 50% point to the sink's first 50% crossing, and slew from the first 20% to the first 80% crossing of the settled value. Crossings are found on a grid out to where every pole has decayed to 1e-4 and then solved on the closed form. A response that crosses a threshold more than once is flagged.

``werom check steps`` drives the full network in ngspice (the SPEF's RC network, or an RLC case with its mutual inductances, with the same receiver pin capacitances in both) with ideal ramps at the driver pin, and holds each sink to the model's closed-form response: delay and slew within max(5%, 2 ps), and the waveform within 5% of the swing until the network has settled (within 0.1% of its swing to the end of the run). The input slews are 10, 60, 250 and 1000 ps for nets and 100, 200, 400 and 1000 ps for the RLC cases. Receivers whose cell our Liberty lacks get their pin capacitance from our own ngspice run (charge over swing on the kit's extracted cell, side inputs at netbench's tie levels), never from the kit's Liberty. A written model with an unstable pole fails the item outright, and no pending row can excuse that, because the planted fault keep_rhp_pole relies on it.

The sample is the fixed list of netbench nets and three RLC cases of our own generator (tests/cases/rlc): a PEEC-like LC comb behind 100 Ω at s0 = 2π·1 GHz and order 60, a 64-pin package model at order 80, and a 4 mm minimum-width Metal5 wire with its inductance at s0 = 2π·2 GHz and order 30. On the wire PVL gives four spurious unstable poles per sink, which the update moves without loss (band error 2e-13 before and after), so the fault has something to break. PEEC and package fail their updates (reports/rlc_cases.txt) and stand in signoff/pending.
