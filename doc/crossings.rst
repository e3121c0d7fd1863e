==========================
giatherm corner crossings
==========================

1. Crossings
============

The three sign-off corners move process, supply, temperature and passives
together. The specification's ranges also allow the crossings below, and each
block's shortest bench was run once at each of them, outside CI. The first two
cross the supply against process and temperature and keep the passives of
their sign-off corner. The last two keep the supply and temperature of their
sign-off corner and take the passives of the opposite process.

The crossings are the corners of benches/crossings/crossings.toml, which
includes signoff/giatherm.toml and adds them.

.. list-table::
   :header-rows: 1
   :widths: 24 12 14 18 32

   * - crossing
     - MOS
     - vdd (V)
     - temperature (C)
     - res, cap and hbt
   * - slow_cold_high
     - ss
     - 1.32
     - -40
     - wcs
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - slow_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - fast_hot_wcs
     - ff
     - 1.32
     - 85
     - wcs

2. Results
==========

Every figure is from the schematic with estimated wire loads, as of commit
1daa91b, in one nominal run with no mismatch. Every figure that was measured
meets its row. The comparator bench gave no figure at slow_cold_high
(section 3). The lowest margin is the first integrator's differential phase
margin at slow_cold_bcs, 65.8 degrees against 55, where the best-case
capacitors raise its unity-gain frequency to 72.6 MHz.

The table gives each figure that a row of the specification or of
signoff/giatherm.toml judges, with that row's limit.

.. list-table::
   :header-rows: 1
   :widths: 14 18 12 11 11 11 11 12

   * - bench
     - figure
     - limit
     - slow_cold_high
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
     - status
   * - headroom
     - headroom_mv
     - >= 100
     - 325.86
     - 266.71
     - 145.54
     - 478.03
     - met
   * - ota_ac
     - dc_gain_db
     - >= 60
     - 77.036
     - 70.46
     - 74.546
     - 73.6
     - met
   * - int1_loop
     - pm_diff_deg
     - >= 55
     - 76.798
     - 72.084
     - 65.779
     - 74.176
     - met
   * - int1_loop
     - pm_cm_deg
     - >= 45
     - 87.774
     - 88.097
     - 85.067
     - 88.025
     - met
   * - int2_loop
     - pm_diff_deg
     - >= 55
     - 84.16
     - 80.471
     - 84.54
     - 81.945
     - met
   * - int2_loop
     - pm_cm_deg
     - >= 45
     - 85.635
     - 85.24
     - 83.015
     - 85.48
     - met
   * - int1_settle
     - settle_ns
     - <= 180
     - 85.62
     - 68.67
     - 79.44
     - 71.53
     - met
   * - phase_timing
     - p1_adv_ns
     - 1.5 to 5
     - 2.403
     - 3.5609
     - 3.3495
     - 2.8415
     - met
   * - phase_timing
     - p2_adv_ns
     - 1.5 to 5
     - 2.4004
     - 3.5577
     - 3.3464
     - 2.8387
     - met
   * - phase_timing
     - gap12_ns
     - 2 to 8
     - 3.4731
     - 5.0419
     - 4.999
     - 4.0154
     - met
   * - phase_timing
     - gap21_ns
     - 2 to 8
     - 3.5042
     - 5.0798
     - 5.0492
     - 4.0402
     - met
   * - phase_timing
     - window_ns
     - >= 182
     - 192.37
     - 188.72
     - 189.18
     - 190.99
     - met
   * - phase_timing
     - strobe_after_p2_ns
     - >= 0.2
     - 0.6272
     - 0.7556
     - 1.0266
     - 0.5495
     - met
   * - phase_timing
     - strobe_before_p1_ns
     - >= 3
     - 5.2774
     - 7.8819
     - 7.369
     - 6.3294
     - met
   * - phase_timing
     - strobe_clear_ns
     - >= 0
     - 0.2842
     - 0.293
     - 0.4438
     - 0.2137
     - met
   * - comparator_decision
     - decision_ns
     - <= 20
     - none
     - 1.367
     - 6.0421
     - 0.879
     - no figure at slow_cold_high, met elsewhere
   * - comparator_decision
     - errors
     - <= 0
     - none
     - 0
     - 0
     - 0
     - no figure at slow_cold_high, met elsewhere
   * - comparator_decision
     - bs_setup_ns
     - >= 25
     - none
     - 178.86
     - 178.78
     - 177.03
     - no figure at slow_cold_high, met elsewhere

The benches also print the figures below, which no row judges. The offset
vos_mv is zero within the solver's tolerance, since the runs have no
mismatch.

.. list-table::
   :header-rows: 1
   :widths: 18 18 16 16 16 16

   * - bench
     - figure
     - slow_cold_high
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
   * - headroom
     - vbe_h_mv
     - 770.96
     - 586.23
     - 758.41
     - 604.28
   * - headroom
     - i_8x_ua
     - 59.028
     - 58.125
     - 54.234
     - 60.209
   * - ota_ac
     - vos_mv
     - -8.5064e-09
     - -5.2409e-09
     - 6.7777e-09
     - 8.3049e-09
   * - ota_ac
     - ota_idd_ua
     - 40.524
     - 47.17
     - 38.001
     - 49.208
   * - ota_ac
     - bias_idd_ua
     - 11.207
     - 11.185
     - 11.125
     - 11.258
   * - int1_loop
     - ugf_mhz
     - 48.255
     - 44.127
     - 72.578
     - 39.368
   * - int2_loop
     - ugf_mhz
     - 51.124
     - 46.352
     - 70.089
     - 41.44
   * - int1_settle
     - step_mv
     - 399.9
     - 399.7
     - 399.9
     - 399.8
   * - phase_timing
     - idd_ua
     - 13.051
     - 10.982
     - 10.624
     - 13.589
   * - comparator_decision
     - idd_ua
     - none
     - 11.648
     - 11.203
     - 14.417

The event times from which phase_timing and comparator_decision compute their
intervals (the t\_ values, the output ranges v_bs and v_bs_b, and i_avg, which
is idd_ua as a negative current in A) are kept in the run logs and are not
repeated here.

3. Comparator operating point at slow_cold_high
===============================================

At slow_cold_high the comparator_decision bench ended before its transient.
Gmin stepping and source stepping failed for both operating points of the
run. ngspice's transient fallback finished the first one, the bench's own
``op``, and then failed with "timestep too small" on the initial point of the
transient with nan node voltages, so the bench printed no figure. This is
the operating-point fallback that the bench then had, which at this crossing
failed outright. The circuit was not changed.

The bench now gives the phase generator and the latch a
starting state (``.nodeset`` with clk low and the latch precharged) and resets
the adder nodes through transistor gates and it ran at all four crossings. At
slow_cold_high it gave a decision time of 1.6038 ns, no wrong decision and a
bitstream setup of 176.12 ns. At the other three crossings its figures were
within 0.5 % of the table's, again with no wrong decision.

4. Run
======

The results were taken on 2026-12-24 with ``make crossings``, which runs
``signoff sim benches/crossings/crossings.toml BENCH --corner CROSSING`` for
the seven benches, two benches at a time. Each log in build/crossings/ ends
with the head of its deck. The heads show the kit's model sections (mos_ss or
mos_ff, res, cap and hbt at wcs or bcs), ``.temp`` and the vdd parameter of
every crossing, and no bench sets its own temperature or supply.

Not run at the crossings: mismatch samples, the ripple, start-up and
whole-channel benches, and any extracted netlist.
