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

Every figure below was run on the circuit and benches of commit 388dda9, the
CI run of 2026-12-25, in one nominal run with no mismatch, and every one meets its
row. The benches see the drawn first-integrator core and its leaves
through their extraction, as in the models configuration (int1_loop,
int1_settle and ota_ac), and every other block as its schematic with
estimated wire loads. The lowest margins are the strobe's clearance of p1
at fast_hot_wcs, 0.21 ns against 0, and the first integrator's settling at
fast_hot_wcs, 141.2 ns against 180.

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
     - 325.85
     - 266.72
     - 145.54
     - 476.34
     - met
   * - ota_ac
     - dc_gain_db
     - >= 60
     - 77.036
     - 70.46
     - 74.547
     - 73.608
     - met
   * - int1_loop
     - pm_diff_deg
     - >= 55
     - 87.102
     - 86.250
     - 88.837
     - 86.184
     - met
   * - int1_loop
     - pm_cm_deg
     - >= 45
     - 91.963
     - 91.596
     - 87.956
     - 91.654
     - met
   * - int2_loop
     - pm_diff_deg
     - >= 55
     - 84.636
     - 82.608
     - 86.493
     - 83.224
     - met
   * - int2_loop
     - pm_cm_deg
     - >= 45
     - 92.255
     - 92.179
     - 90.886
     - 92.162
     - met
   * - int1_settle
     - settle_ns
     - <= 180
     - 130.34
     - 137.72
     - 121.35
     - 141.15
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
     - 3.5576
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
     - 0.7555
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
     - 1.6038
     - 1.361
     - 6.0194
     - 0.876
     - met
   * - comparator_decision
     - errors
     - <= 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - comparator_decision
     - bs_setup_ns
     - >= 25
     - 176.12
     - 178.86
     - 178.78
     - 177.03
     - met

3. Run
======

The results were taken on 2026-12-25 with ``make crossings``, which runs
``signoff sim benches/crossings/crossings.toml BENCH --corner CROSSING`` for
the seven benches, two benches at a time. Each log in build/crossings/ ends
with the head of its deck. The heads show the kit's model sections (mos_ss or
mos_ff, res, cap and hbt at wcs or bcs), ``.temp`` and the vdd parameter of
every crossing, and no bench sets its own temperature or supply. The
comparator bench gives the phase generator and the latch a starting state
(``.nodeset``), which it has needed since an earlier run at slow_cold_high
failed in its operating point.

Not run at the crossings: mismatch samples, and the ripple, start-up,
charge-balance and whole-channel benches.
