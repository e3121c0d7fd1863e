=====================================
giatherm design review findings
=====================================

1. Findings on the plan
=======================

The plan was reviewed before any circuit was drawn, by reading and hand
calculation with the kit's model parameters. Each finding was fixed in the
plan. The table gives the failing case, its severity, the fix and the test or
run that covers it in this project now. Parts that are not built yet are
named as such and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 24 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The first OTA's offset adds Cs·Vos every cycle. A 1 mV offset (about
       one sigma for a folded cascode) costs about 0.9 C after trim.
     - high
     - ``swap`` exchanges the npn pair, inverts the first integrator's input
       connections and inverts the comparator's sense for the second half of
       every conversion.
     - The channel bench raises ``swap`` after 128 of its 256 counted cycles
       and prints the mean of each half; the swap_halves row holds their
       difference to two counts of 128. The planted fault
       comparator_swap_lost (the comparator's sense no longer follows
       ``swap``) fails comparator_errors. The offset-driven error on the
       model (model_error with and without swap) waits for the model.
   * - R2
     - With B = 273 K every reading is about 9.7 C high, beyond the trim range,
       because VREF rises about 110 ppm/K.
     - high
     - A and B come from a straight-line fit of the typical corner from -40
       to 85 C.
     - ``make scaling`` (scripts/fit_scaling.tcl) writes model/scaling.spice,
       which CI rebuilds and compares. The function rows judge the channel's
       reading. The untrimmed 27 C reading check waits for model_error.
   * - R3
     - A ripple edge a few ns before a sampling instant kicks vbe_l by about
       2.5 mV through the mirror's supply coupling, 20 dB short of the row.
     - high
     - vbe_l and vbe_h are decoupled to vss (6 pF and 48 pF of MIM
       capacitance) so their supply coupling stays below 0.5 %.
     - The ripple bench puts edges 0, 5 and 20 ns before the clk falling
       edge, in both directions, so before both p1 and p2 fall, over six
       mismatch samples at every corner. The switch coupling into vbe_l and
       vbe_h is balanced by 280 fF from vdd to vbe_h, and the drawn core
       shields its summing nodes and top plates (doc/failures.rst 5.9). The
       row is met at every corner and sample with the whole core extracted:
       worst 47.54 dB at slow_cold sample 3 (CI run of 2026-12-25); its
       60 dB stretch row is missed.
   * - R4
     - A strobe at the end of p1 adds a second cycle of loop delay, which
       makes the loop unstable for Cs2/Cint2 = 1 and triples the residue.
     - high
     - The comparator is strobed in the gap after p2 falls; both branches
       sample every p1 and bs picks the branch in the next p2.
     - The phase_timing bench prints the strobe position against p2 and p1.
       The channel bench prints the peak swings of v1 and v2. The model
       comparison (model_agreement) waits for the model.
   * - R5
     - A 80 uS OTA left out the feedback network's load and settles in
       187 ns, over the 180 ns row.
     - high
     - Load of 1.3 pF a side, gm at least 125 uS at fast_hot, unity-gain
       frequency measured with the network in place.
     - int1_settle with int2 as the load; int1_loop prints the loaded
       unity-gain frequency.
   * - R6
     - Reset switches across Cint would pull the OTA inputs to vdd/2 and
       starve the PMOS pair at 1.08 V.
     - medium
     - ``rst`` ties the summing nodes to vcm_in and shorts the outputs.
     - The channel and startup benches print the summing-node common mode
       one cycle after reset (sum_cm_mv).
   * - R7
     - A 0.1 C quantization line is below one count, and the residue counts
       twice.
     - medium
     - Budget 2 x 0.17 C for the residue and half a trim step.
     - model_error, not built yet.
   * - R8
     - The run-time budget was an order of magnitude low.
     - medium
     - Budget in CPU minutes; whole-channel runs capped at 6 minutes.
     - CI prints each bench's time; the README records the CI time.
   * - R9
     - One Nx = 10 npn a side left 30 mV of headroom margin.
     - medium
     - Four Nx = 10 instances a side.
     - The headroom bench at trim code 31 on the 8x output.
   * - R10
     - The trim clamps silently when the needed code lies beyond 0 or 31.
     - medium
     - The trim procedure reports such a part as out of range and exits
       non-zero.
     - The trim procedure and its self-test, not built yet.
   * - R11
     - α with 25 fF units has 0.13 % sigma, about 0.2 C.
     - low
     - α line of 0.2 C in the error budget.
     - model_error, which takes each sample's capacitor values, not built
       yet.

2. Findings of the second review
================================

A second reading of the plan and the specification found five more cases.
Each was checked against the circuit as it stands, by the shortest run that
shows it where a part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 24 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The swapped half of each conversion never ran on transistors. A
       comparator whose sense inversion is missing or reversed would pass
       every transistor bench and turn the loop positive at cycle 2048.
     - high
     - The channel bench raises ``swap`` on a rising clk edge after 128 of
       its 256 counted cycles.
     - The channel bench fails unless swap is low for the first half and high
       for the second, prints each half's mean, and the swap_halves row holds
       their difference to two counts of 128 at every corner. The planted
       fault comparator_swap_lost fails comparator_errors. Comparing each
       half with the model waits for the model.
   * - S2
     - The phase margin was planned for the ΔVBE branch only. With bs = 1 only
       Cv joins the summing node, the feedback factor rises from 0.6 to
       0.82 and the crossover rises by about 1.65 times.
     - high
     - The OTA is compensated for the bs = 1 case (100 fF a side).
     - int1_loop runs bs = 0 and bs = 1 for both loops and prints the lower
       margin of each.
   * - S3
     - A temperature-error row that trims and reads each part at its own
       corner's supply hides the supply sensitivity of the trimmed current.
     - medium
     - Trim at 1.2 V, then read with that code at 1.08, 1.2 and 1.32 V, and
       add a supply line to the error budget.
     - model_error, not built yet; the rule stands in signoff/pending. The
       front end moves VBE by 0.66 mV from 1.08 to 1.32 V at code 16 (raw
       front-end run, typical process, 27 C).
   * - S4
     - At trim code 0 and 85 C the vbe_l time constant is about 97 ns, so the
       front end is still settling at the sampling instant, an error of about
       0.5 C that changes sign with temperature and is not in the model.
     - medium
     - Simulate the front end with the clocked switches at the end codes and
       temperatures, and pass the sampled errors and injected charge to the
       model.
     - Not built yet (the model); listed in signoff/pending.
   * - S5
     - Rows called extracted would leave out the wiring between the core's
       leaves, about 0.1 pF an output, which can move settling past 180 ns.
     - medium
     - Run int1_settle on the extracted whole core and add the inter-leaf
       capacitances to int1_loop.
     - int1_settle runs on the whole extracted core, with its wiring between
       leaves, in signoff/int1_core.toml (row int1_settling_extracted). In the
       models configuration the benches that take the whole core (channel,
       ripple, startup, int1_settle) simulate its flat extraction, and
       int1_loop simulates the four leaves from their own extractions plus
       the wiring between them, taken from a hierarchical extraction of the
       core by make layout (layout/wiring.py).

3. Findings of the review of the drawn channel
==============================================

The whole channel with the drawn core was read once more for serious faults,
with the charge balance of every whole-channel run of the CI and six more
runs at other conditions computed beside it. Each finding below gives the
failing case, its fix and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 24 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The drawn core's ΔVBE branch carried about 1 % more charge than the
       DC front end: a charge ratio of 0.47938 at typical against 0.47638,
       a reading 1.95 C high, and an estimated -1.3 C at 85 C after a
       trim at 27 C.
     - high
     - The VBE plates drew charge from vbe_l through 41 fF between vip and
       vin in the switch leaf, the core channel and the array's spines
       (doc/failures.rst 5.10). They now run only beside their own ΔVBE
       plate or a vbe_l or vbe_h track, which leaves 1.6 fF. What remains
       in the core is split in doc/failures.rst 5.11.
     - The charge_balance bench on the extracted core against the same
       deck's DC front end, own row charge_balance_mu at 0.0005. After the
       wiring fix it read 0.00041, 0.00130 and 0.00037 at typical,
       slow_cold and fast_hot, and 0.00093, 0.00047 and 0.00101 with the
       faster front-end nodes of T2. Breakpoints after each clk edge now
       make the deck read each swap half as at reltol 1e-4 (doc/failures.rst
       8.6): 0.00081, 0.000665 and 0.000858, so the row stands in
       signoff/pending. The flipped core of section 4 read 0.00023 to
       0.000347. The model takes each branch's charge from the same deck.
   * - T2
     - At trim code 0 and 85 C the front end is still settling when the
       switches open (vbe_l about 6.5 pF behind 14.5 kohm, vbe_h 48 pF
       behind 2 kohm, about 100 ns each against 195 ns), an estimated
       -0.27 mV on the sampled ΔVBE, which the swap keeps and a trim at
       code 16 does not see.
     - medium
     - The plates' kicks never died out within a phase, so the sampled ΔVBE
       stood 0.58 to 1.55 mV high at code 0 (doc/failures.rst 7.4). vbe_l
       and vbe_h now carry 0.75 pF and 12 pF, about 29 ns at code 0 and
       85 C, with 513 fF from vdd to vbe_h for the supply balance; the
       sampled ΔVBE is within 0.05 mV of its DC value at codes 0 and 31 and
       at -40 and 85 C.
     - The runs of doc/failures.rst 7.4 (front end loaded by the extracted
       core, before p1 and p2 fall); the charge_balance deck runs at any trim
       code and temperature. The model does not yet take settling terms at
       codes 0 and 31 (signoff/pending, model_settling).
   * - T3
     - The swap inverts the loop at the half, which negates the integrator
       states, so the count's residue becomes [v1(N) - 2 v1(N/2)]/(c - a),
       up to three spans where a loop without the swap has one.
     - medium
     - Shown on the model with the swap as built (doc/failures.rst 8.2,
       model notes section 5): the largest residue of a reading over -40 to
       85 C and the three supplies is 0.21 to 0.28 C, against 0.09 to
       0.11 C with swap held low. In the CI run of 2026-12-25 the residue
       took up to 0.24 C of the error after trim over the mismatch samples
       (0.14 C at typical without mismatch), above 0.2 C. Chopping the first
       OTA alone would have kept the state's sign but given up the swap's
       cancellation of the drawn core's input-side asymmetries (its halves
       differ by about 0.005 in charge ratio), so both integrators' feedback
       capacitors were flipped with swq instead (doc/failures.rst 8.7,
       section 4 below). That took the residue's share to 0.076 C at worst,
       but the ripple row fell under 45 dB in 10 of 17 runs, so the flip was
       taken out again. The residue stands in signoff/pending.
     - model_error prints the residue's share of the error after trim
       (residue_share_c) and the largest residue with the swap as built and
       with it held low (residue_largest_c, residue_largest_no_swap_c) at
       every corner and sample.
   * - T5
     - The start-up bench held rst until 12.19 us, so its 12.8 to 13.2 us
       was its own release plus a cycle, and each common mode was judged
       against its own last samples, so a block left at zero current would
       have passed.
     - medium
     - rst is released as the supply ramp ends (10.19 us), the front end
       runs at trim code 0, vbe_l and vbe_h are judged at the end of each p1
       against their final values (0.1 mV) and against an unloaded front
       end's DC operating point from a second analysis of the same deck
       (2 mV), and the output common modes against vcm_out (20 mV).
     - The startup row with the bench as fixed (doc/failures.rst 4.7).
   * - T4
     - The ripple figure depends on the bench's iref source (an ideal sink
       with 10 Mohm and 1 pF); the bias block's mirror gate has no
       capacitance to vdd, so a supply step moves every mirror's current
       until the iref node recovers.
     - medium
     - 10 pF of MIM from iref to vdd holds the mirrors' gate-source voltage
       through a supply step (doc/failures.rst 7.3). `make iref-line` runs
       the worst phase and sample with the line at 1, 5 and 10 pF: 64 to
       82 uV, 195 to 235 uV and 300 to 353 uV, so the 10 pF line misses the
       row; on the present bench 5 pF is at the limit, and the macro's iref
       line must stay near 2 pF or be buffered (doc/failures.rst 7.6). The
       CI bench carries 2 pF.
     - The ripple row with a 2 pF iref line; the iref-line runs outside CI.
   * - T6
     - The ripple bench put the ripple's edges only 0, 5 and 20 ns before a
       clk falling edge. The specification's own stimulus phased with its
       edges 60 ns before a clk falling edge gave 43.83 dB at slow_cold
       sample 3, against 45.
     - high
     - The supply step reached the sample through the bias mirror gate (T4)
       and the slow front-end nodes (T2), both fixed. The bench now runs
       five 2 us segments of the continuous 1 MHz wave with edges 0, 20, 40,
       60 and 80 ns before a clk falling edge, which put edges at every
       20 ns of the cycle (doc/failures.rst 7.5). The earlier circuit gives
       46.66 dB on it at slow_cold sample 3, the present one 58.06 dB.
     - The ripple row at every corner and mismatch sample. The bench now
       takes its bitstream from the transistor comparator in place of an
       ideal first-order loop, and all 18 runs met the row, 54.05 dB at
       worst (doc/failures.rst 7.8).
   * - T7
     - Supply steps 3 to 5 ns before p1 or p2 falls were not run. A
       forced-bit copy was reported at 44.5 dB, not reproduced here.
     - medium
     - Four bench segments added; three circuit attempts not kept
       (doc/failures.rst 7.10).
     - The ripple row, 49.80 dB at worst (CI run of a132dd8).

4. Reading of the flipped integrating capacitors
================================================

A swap that also flips both integrators' feedback capacitors (T3) was
built and read for faults at the swap and at reset, on the schematics of
int1_switches and int2_network and the channel runs of doc/failures.rst
8.7. The table lists what the reading found. The CI run of that circuit
then showed the ripple row under 45 dB (F7), and the flip was taken out
again, so these findings describe a circuit that is not in the macro now.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 24 25

   * - id
     - case
     - severity
     - finding
     - covered by
   * - F1
     - Both summing-node ends of Cint closed at once would share the two
       groups' charge.
     - high
     - keep and flip are a NOR pair fed by lx and swqb, and swqb is the
       complement of lx two gates later. keep opens before flip closes in
       either direction, and no steady state has both closed or both open,
       at power-up too, since the pair follows lx. During the break both top
       plates float, so the output TGs' overlap cannot move charge.
     - The channel at the three corners (the swap at 57.2 us), doc/failures.rst
       8.7.
   * - F2
     - The bit decided at the strobe before the swap is inverted as soon as
       swq rises, so the first p2 after the swap takes the wrong branch.
     - low
     - One step of about 116 mV at each swap. v1 reached -81.6 mV there
       against 98 mV at its peak, and the count keeps its exact balance and
       its residue of -v1(N)/(c - a). Taking the comparator's sense at the
       strobe would remove it; not done.
     - The model does the same (bs follows swq at once); channel_model
       compares both.
   * - F3
     - Reset while Cint is flipped.
     - low
     - rst shorts the outputs and ties the summing nodes to vcm_in, and each
       Cint group lies between a summing node and an output in either state,
       so reset clears it. A swap edge during reset is cleared with it.
     - The channel and start-up benches release rst with swap low; the
       charge-balance deck runs both swap states.
   * - F4
     - The output TGs' PMOS wells sit on vcm_out, so their junctions are
       forward-biased whenever v1 or v2 stands above vcm_out, by up to the
       output swing in operation and by more while vcm_out charges at
       power-up.
     - medium
     - In operation the bias is at most about 0.25 V. At power-up the wells
       pull on vcm_out through its divider; the start-up bench covers the
       ramp with every capacitor discharged.
     - The startup row at the three corners; the project's rule script
       counts latch-up spacing on the drawn core.
   * - F5
     - Cint2's flip switches take swq and swqb without break-before-make.
     - low
     - An overlap moves only v2, which holds no count; the loop absorbs it.
       v2 went from +18.26 to -19.03 mV at the swap in the typical channel.
     - The channel at the three corners.
   * - F6
     - The drawn core grew to 29685 um2 against 30000.
     - medium
     - One per cent of the area is left for any later change to the core.
     - The core_area row of the drawn core's sign-off.
   * - F7
     - The ripple row on the flipped core.
     - high
     - 43.46 to 52.63 dB over 17 runs of the CI, 10 of them under 45 dB,
       about 10 dB below the unflipped core. Not read before the CI run;
       the wells on vcm_out (F4) are the first suspect.
     - The ripple row; the flip is out of the macro until it is met.
