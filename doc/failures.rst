==============================
giatherm design failure notes
==============================

Each entry is a failure met while designing, with its cause and the fix now
in the circuit or bench. Figures name the simulation that showed them.

1. Bias and amplifiers
======================

1.1 Wide single PMOS fingers
   A 40 um single-finger tail gave 1.3 uA instead of 20 uA. The kit's PMOS
   current density collapses for single fingers wider than about 16 um.
   Every wide device is now built from 4 um fingers.

1.2 OTA gain
   The plain folded cascode gave 51 dB. The kit's NMOS has an Early voltage of
   only 1.5 to 2 V even at L = 4 um, and a longer L did not help. The NMOS
   cascodes are now gain-boosted by a 1 uA PMOS-input amplifier each, which
   gives 74 dB at typical (ota_ac).

1.3 Zero-current state of the OTA bias
   bias_p and bias_nc fed each other, and at slow_cold the output common mode
   stayed near 0 V for 17 us after a supply ramp. A 0.5/20 um PMOS trickle into
   bias_nc removes the zero-current state; the output common mode now settles
   about 2 us after the ramp.

1.4 Slow CMFB start-up
   The cmfb node drove about 0.5 pF of sink gates, so the refresh capacitors
   corrected a large-signal error slowly. cmfb now drives a quarter of the sinks
   and the refresh capacitors are two units.

1.5 Gate leakage against a bench aid
   A 1 Tohm DC aid on cmfb in the AC bench let gate leakage push the output
   common mode to 1.15 V. The bench aids are now 0.1 to 1 Gohm.

1.6 Phase margin with bs = 1
   With only Cv on the summing node the loop crossed over higher and the
   differential margin was 59 degrees at slow_cold. 100 fF of MIM on each
   output brought it to 68 degrees (int1_loop).

2. Front end
============

2.1 Plain mirrors failed headroom
   A plain 2u/4u PMOS mirror gave only 47 to 77 mV of headroom at slow_cold,
   because its current falls with drain voltage well before saturation is
   lost. The 1:8 mirror now uses 10u/8u units at low current density under
   self-cascode top devices (134 mV, headroom bench).

2.2 Trim ratios drifted with drain voltage
   The long-channel NMOS chain mirrors in weak inversion gained 15 to 60 %
   between diode and output drain voltage, which also made the unit current
   depend on vdd. The chain now uses self-cascode units.

2.3 A shared top device starved the trim extras
   With one top device over switched extra groups, switching extras in
   lowered the bottom devices' drain voltage and the trim3 and trim4 steps came
   out about 30 % short. Each group now has its own top device.

2.4 Wider sense switches raised supply coupling
   Widening the sense switches raised the high-frequency vdd coupling of
   vbe_l and vbe_h to 0.69 %. Smaller top devices with their wells on their
   sources bring it to 0.45 %, at a cost of 11 mV of headroom.

3. Whole-channel benches
========================

3.1 No DC operating point for the switched-capacitor loop
   The CMFB and summing nodes connect only to capacitors and switch
   channels, so the operating point is undefined, and gmin and source stepping
   ended in NaN. The transient benches now power up from a discharged state
   (uic) with a 1 us supply ramp, as the startup bench does.

3.2 Metastable first decision after reset
   With rst released on a rising clk edge, the first strobe saw exactly
   balanced inputs (both integrators shorted by the reset), and ngspice stopped
   with 'timestep too small'. rst is now released 10 ns before a clk falling
   edge, so an integration always precedes the first strobe.

3.3 Front end slow to settle after power-up
   vbe_l and vbe_h took 7 to 9 us to settle at typical, because the master
   gate of the 1:8 mirror carries about 55 pF of gate and is charged by about
   4 uA. A ripple run measured from 3.2 us saw a 16.5 mV spread in its clean
   reference. The benches hold reset for 10 us.

3.4 Input-source impedance in int1_settle
   The first version fed vbe_h through 6.5 kohm into 48 pF, and the 312 ns
   recovery of that node dominated the settling (794 ns at slow_cold). The
   bench now uses stiff 200 ohm sources, so it measures the integrator.
