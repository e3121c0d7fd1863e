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

2.5 Front end slow to settle after power-up
   vbe_l and vbe_h took 7 to 11 us to settle at typical, because the master
   gate of the 1:8 mirror carries about 55 pF of gate and was charged by about
   4 uA. A ripple run measured from 3.2 us saw a 16.5 mV spread in its clean
   reference. The master now has twice the units, the trim chain uses smaller
   units, and a start-up device pulls the master gate down until a copy of one
   mirror unit carries 0.9 of its final current (2.4 to 4.0 us to 0.1 mV, raw
   front-end power-up runs at the three corners).

2.6 Start-up aids that overshoot or come late
   Tripling the mirror master put 55 units of gate on the chain's last node,
   fed by 1 uA, so the start-up device fired about 1 us late; smaller chain
   units fixed it, with a 24-unit stage-1 diode to keep the current in budget.
   A strong start-up device (2u/0.13u) overshot by 30 % at fast_hot; a weaker
   1u/0.5u device settles in 2.4 us there.

2.7 Self-heating of the npn pair in long transients
   With the kit's self-heating on, whole-channel transients stopped with 'The
   temperature limiting function received NaN'. Each device dissipates about
   5 uW, well under 0.05 K, so self-heating is off in the front end (selft=0).

3. Phase generator and comparator
=================================

3.1 Comparator offset that remembered the last decision
   The NAND latch loaded the StrongARM outputs differently for each stored
   state, an offset above 1 mV that followed the previous decision. Both
   outputs now drive identical low-threshold inverters ahead of the latch.

3.2 Strobe too late at slow_cold
   A strobe taken from p2d falling left only about 3.4 ns before p1 rises and
   resets the adder, while the latch needs about 3.6 ns to separate at
   slow_cold. The strobe now follows p2 falling (0.7 to 1.0 ns after it).

3.3 Decisions flipped by the adder's reset
   In the first whole-channel run the bitstream went the wrong way whenever
   the previous bit had the other value, even with 80 mV at the comparator.
   The strobe stayed high for about 14 ns, past p1 rising, and the adder's
   reset then drove the comparator input through zero and flipped the stored
   decision. The adder's bottom plates also shorted v1 to vcm_out for a few ns
   while p1 and p1db overlapped. The strobe now ends when p1 is about to rise
   (0.3 ns ahead of it at typical, phase_timing), and the bottom plates reset
   on p1d, after p1db has opened them from v1.

3.4 Operating point found only by the transient fallback
   The phase_timing and comparator_decision benches reached their operating
   point through source stepping or ngspice's transient fallback, which left
   the latches undefined and, at ss with 1.32 V and -40 C, gave no figure at
   all (doc/crossings.rst). Both benches now give the phase generator's loop
   (clk low, p2 high) and the comparator's latch (precharged and cleared) a
   starting state by .nodeset, and the operating point converges by plain
   Newton or gmin stepping at every corner. The comparator bench also resets
   its adder nodes through the adder's own transmission gates rather than an
   ideal switch.

4. Whole-channel benches
========================

4.1 No DC operating point for the switched-capacitor loop
   The CMFB and summing nodes connect only to capacitors and switch
   channels, so the operating point is undefined, and gmin and source stepping
   ended in NaN. The transient benches now power up from a discharged state
   (uic) with a 1 us supply ramp, as the startup bench does.

4.2 Metastable first decision after reset
   With rst released on a rising clk edge, the first strobe saw exactly
   balanced inputs (both integrators shorted by the reset), and ngspice stopped
   with 'timestep too small'. rst is now released 10 ns before a clk falling
   edge, so an integration always precedes the first strobe.

4.3 Input-source impedance in int1_settle
   The first version fed vbe_h through 6.5 kohm into 48 pF, and the 312 ns
   recovery of that node dominated the settling (794 ns at slow_cold). The
   bench now uses stiff 200 ohm sources, so it measures the integrator.

4.4 Common mode read through switching spikes
   The startup bench first took every point of the output common modes and
   reported 22 us at typical, set by spikes inside a cycle when int2
   integrates. The common modes are now sampled once a cycle in mid p1, where
   the integrators hold (12.8 us at typical).

4.5 Timestep failures in whole-channel runs
   Whole-channel transients stop with 'timestep too small' after 15 to 190
   counted cycles, at a clk edge or at p1 rising, naming an npn of the pair,
   a MOS gate node or a quiet node such as rst or iref. The time of failure
   moves with every option, so each variant below was judged by whether it
   finished, not by when it stopped. Runs of benches/channel.sp at one
   corner, trap with reltol 1e-3 and KLU unless named. Rows without a corner
   use a slow_cold deck with rshunt 1e12, which stops at 8.408 us unchanged.
   The gear rows simulate the drawn leaves from their extraction.

   ========================================  ==========================================
   variant                                   result
   ========================================  ==========================================
   itl4 100, pivtol 1e-9                     stopped at exactly the same step (8.408 us)
   abstol 1e-10 / 1e-11                      stopped at 10.8 us / finished at slow_cold
   abstol 1e-11 at typical                   stopped at 12.4 us, node iref
   pivrel 0.1, slow_cold / typical           singular matrix at 32.8 us / stopped at 45.6 us
   xmu 0.4                                   stopped at 0.54 us, during the supply ramp
   vntol 1e-5 with gear, typical / fast_hot  stopped at 6.8 us / singular matrix
   gear, typical / slow_cold / fast_hot      stopped at 57.2 / 74.4 / 60.0 us
   ========================================  ==========================================

   The smallest deck that still fails holds no npn at all. The comparator
   alone, its strobe from a source through 1 kohm and +-50 mV at its inputs,
   stopped at the strobe edge of cycle 230 with trap. The kit's MOS model
   puts every gate behind an internal node with a resistance of RINT/(W L),
   about 100 ohm for a 1u/0.13u device (measured on one device at its
   operating point), so every gate carries a mode of about 0.13 ps. Trap at
   nanosecond steps leaves such a mode ringing undamped, and its charge is
   below the truncation check's charge tolerance. The record before the
   failure shows the comparator's logic nodes alternating from step to step
   through a quiet stretch of 20 ns steps (yp by 0.12 V). The same deck ran
   1000 strobes with gear, and with trap on a copy of the kit's model with
   RINT set to zero (a diagnosis only; the product uses the kit's model).
   With the phase generator driving the strobe, trap stopped even with RINT
   at zero, and gear again ran 1000 strobes.

   Gear alone did not end the failures of the whole channel: with the
   front end's MOS decoupling it stopped at every corner (table), while the
   same channel with vbe_l and vbe_h fed from sources ran its 108 us with
   gear. The front end's decoupling was then a bank of MOS gate capacitors,
   whose gate charge the kit's model places behind RINT/(W L): 0.13 ohm for
   each 10u/10u device, 3 mohm for the forty of vbe_h, a 300 S branch beside
   conductances of microsiemens. With that bank in MIM (6 pF and 48 pF, the
   same values) the whole channel ran its 256 counted cycles with gear at
   typical (27 min) and slow_cold (24 min); with trap it finished at
   slow_cold and stopped at typical. The front end now uses MIM decoupling
   and the whole-channel benches gear with reltol 1e-3 and KLU. ngspice's
   OSDI device load also evaluates every MOS at the previous Newton iterate
   when a rejected step is retried (read in its source, not tested), which
   may be why a single failed Newton attempt could never be recovered; this
   is not proven. At fast_hot the channel with MIM decoupling still stopped
   with gear, at 17.6 us, and on the final layout at 91.6 us.

   A record of every Newton iterate at fast_hot showed where those runs
   die. No Newton solve failed before the fatal step; there, one solve in
   the comparator's regeneration (a 94 ps step, latch nodes at 0.41 and
   0.89 V) moved its nodes to about 1e4 V, and the next to 1e78 V. Every cut
   step then failed the same way down to 2.5e-20 s. The npn that the
   message names is only where the check first trips. A deck of the
   comparator and phase generator alone at fast_hot showed the same
   divergence at 61.6 us. The same deck finished when the clock carried a
   breakpoint every 0.2 ns for 10 ns after each edge, but took 16 minutes,
   and a charge tolerance of 1e-16 passed the old failure point at 3.5
   times the time points.

   Cause. Two things let a step cross the comparator's regeneration or
   reset whole. First, the pulse clock loses breakpoints: on the clock
   alone (a pulse into 100 ohm and 10 fF, 108.4 us, gear, tmax 20 ns), 56 of
   270 rising edges started with a longer first step than the 0.1 ns of the
   others (0.21 ns), and in a deck with the supply and reset sources too
   the step after such an edge was 2 ns; a PWL clock of the same shape
   that repeats from its quiet low half kept all 270. Second, even with
   every clock breakpoint kept, the steps grow again through the 14 ns of
   events after each rising edge (p2 falls, strobe, regeneration, strobe
   falls, p1 rises), and one Newton solve over a step of about 0.1 ns in
   the regeneration can diverge. The kit's PSP model has no Newton
   limiting (its Verilog-A source uses no $limit), so nothing holds such
   an iterate back, and ngspice then retries every shorter step from the
   diverged iterate. With the PWL clock alone, the channel stopped at
   typical (29.2 us) and slow_cold (38.8 us), 7 to 8 ns after a clk rise,
   and finished at fast_hot (23 min).

   Fix. benches/clock.inc (generated by scripts/gen_clock.tcl) holds the
   PWL clock and a zero-volt source on a node of its own with a breakpoint
   every 0.2 ns over the 14 ns after each rising clk edge. ngspice restarts
   its step at each breakpoint, so no step crosses those events whole. The
   channel, startup and ripple benches include it. Runs with `signoff sim
   signoff/giatherm.toml channel --corner C --samples 0` on 2026-12-25,
   each on one thread beside up to seven other runs; times are the wall
   time of the whole command, its extraction of the core included:

   ========================================  ==========================================
   variant                                   result
   ========================================  ==========================================
   PWL clock, no grid, typical / slow_cold   stopped at 29.2 us / 38.8 us
   PWL clock, no grid, fast_hot              finished, 0.366 C error, 23 min
   PWL clock, 0.1 ns grid over 14 ns,        not finished in the bench's 35 minutes
   typical
   PWL clock, 0.2 ns grid over 14 ns         finished at every corner: typical 5.186 C
                                             error (31 min), slow_cold 1.28 C (31 min),
                                             fast_hot 0.366 C (31 min)
   ========================================  ==========================================

   The start-up bench with the same clock and grid finished at every corner
   (12.8 to 13.2 us), and the ripple bench at slow_cold on all six mismatch
   samples (worst 47.54 dB). A whole-channel run takes 31 minutes on one
   thread, against the 12 minutes asked. Of its about 500 time points a
   cycle (496 on the typical run, from its record), 372 fall in the 20 ns
   after the rising clk edge, where the phase generator, comparator and
   switch drivers switch, and each Newton iteration evaluates 603 PSP
   instances (counted on the flattened deck). The grid costs about a third:
   the fast_hot run without it took 23 minutes against 31 with it; without
   it, typical and slow_cold do not finish (signoff/pending).

4.6 Start-up bench past its time-out
   With the time-step grid the start-up bench takes about 9 minutes at
   fast_hot on one thread. In the CI run of 2026-12-25 on a fresh clone, with
   the three channel runs and the ripple samples beside it, it had not
   finished after the bench's 10 minutes, and that run ended in SIGNOFF FAIL
   on the startup row alone. The bench's time-out is now 30 minutes.

5. Drawn core
=============

5.1 Gate via against the source and drain vias
   On narrow devices the kit's generator places its gate via 0.12 um from the
   source and drain vias (M2.b). The layout script draws every gate out on
   Metal1 first and puts its own via there.

5.2 Source and drain Metal1 below the minimum area
   The 0.3 um devices leave too little Metal1 on each source and drain column
   (M1.d). The script adds Metal1 on every column.

5.3 Old cells reloaded by a rerun
   A second run of the layout script loaded the .mag files of the first and
   drew on top of them, which showed as false thick-oxide and buried-layer
   errors. The script deletes its own .mag and .ext files before it draws.

5.4 rhigh not recognised by the extractor
   Magic writes the rhigh resistor without its EXTBlock and nSD layers and
   loses its pSD inside the core hierarchy, so the resistor was not extracted.
   layout/rhigh_marks.py adds the three layers over the resistor poly (grown by
   0.18 um) in the written GDS, and the resistor keeps 0.6 um clear for EXTB.c.

5.5 Short stubs and tracks
   Stubs, tracks and via ends shorter than the kit's minimum lengths failed
   M2.d, M3.d and V3.c1. Stubs are now at least 0.75 um and tracks 0.8 um.

5.6 Tracks of only one leaf in the core channel
   An overwritten variable in the core section drew channel tracks for the
   nets of the last leaf only, which LVS showed as opens. The variable was
   renamed.

5.7 Summing-node coupling
   Long parallel tracks to side spines coupled dip to sump by 167 fF. The
   first extracted settling run gave a 510 mV step and 213 to 280 ns, against
   180 ns. Spines now sit at the centre of their terminals, the array's track
   order shields each Cs top-plate track from its own bottom-plate track with
   vss, and moving plates and outputs are kept apart from top plates and
   summing nodes. Each summing node still carries about 420 fF, mostly to vss,
   so the extracted core settles in 121 to 127 ns (int1_core configuration)
   against 66 to 91 ns on the schematic.

5.8 Reading moved by the drawn core
   With the four leaves simulated from their extraction, the channel read
   11.93 C at 27 C (mean 0.4531) and -53.87 C at -40 C (mean 0.3516), against
   a mean of 0.4718 on the schematic at typical (CI run of 2026-12-24). In
   the array, each row's channel ran dop beside outn and don beside outp
   (108 and 111 fF). A Cs top-plate track beside an output is a switched
   capacitor across Cint: it is charged to the output in p1 and dumped into
   the summing node in p2, a leak of about 11 % a cycle. Each unit's
   top-plate island also faced the next unit's bottom plate across the gap,
   which coupled dip to sumn and din to sump by about 4 fF.

   The array's track order now puts each side's summing node and top plates
   at the channel's ends, with vss between them and the outputs and bottom
   plates, and a grounded Metal5 strip stands in every gap between units.
   The core channel, the OTA's port spines and the switch leaf's port spines
   follow the same rule, with vdd kept away from the top plates and summing
   nodes. In the flat extraction the top-plate-to-output coupling fell to 2.5
   to 3.0 fF a pair and the cross coupling from the bottom plates to 1.5 to
   2.2 fF. The charge balance of the ripple bench's clean increments at
   typical (one nominal run each, before the ripple starts) gives a
   bitstream mean of 0.4818 from the extracted core as now drawn and 0.4763
   from the schematic, about 3.6 C apart on the scaling. The whole channel
   on this layout (one signoff sim run at each corner, 2026-12-24) reads
   32.19 C at 27 C (mean 0.4844, error 5.19 C) and -36.19 C at -40 C (mean
   0.3789, error 3.81 C), within the 10 C of the function row.

5.9 Supply ripple through the drawn core
   With the first-integrator leaves simulated from their extraction, the
   ripple bench gave 16 to 19 dB at every corner (CI run of 2026-12-24),
   against 51.4 dB at typical with schematic leaves. The switch leaf's
   extraction coupled bs to sumn by 5.5 fF, vbe_h to vdd by 9.4 fF and the
   outputs to vdd unequally, and its port spines ran sumn beside bs. After
   the track-order fix of section 5.8, nominal runs at typical with the whole
   core extracted still ranged from 40 to 45 dB as single port spines and
   channel tracks changed, which showed the figure to follow each
   neighbour of the outputs, inputs and top plates. Quieting one path at a
   time at fast_hot (one nominal run each) ruled out the OTA's and CMFB's own
   supply rejection (46.1 dB with their devices on a clean supply, 47.3 dB
   without). The carrier was common-mode conversion. Ripple moves the
   summing nodes' common mode by about 8 mV, and the outputs follow, so
   unequal capacitance to quiet nets turns it into a differential error of
   about 35 uV per mV. sumn carried 19 fF more than sump (the OTA's inn spine
   beside vss) and dop 10 fF more than don. The ibias spine beside inn
   (16.5 fF) added errors of 115 uV at fast_hot, since ibias itself moves by
   about 9 mV after each supply step. The fix puts each OTA input and output between vss spines, vdd
   first in every OTA channel, a vss shield track beyond don in the core
   channel and beyond don's spine in the switch leaf, and the CMFB's outputs
   on either side of cmfb. The build script now draws a second spine or
   track for a net named twice in a rank or channel order, joined to its
   tracks. Nominal runs then gave 50.9 dB at typical, 48.8 dB at slow_cold
   and 49.5 dB at fast_hot, and the six samples at slow_cold 47.6 to 52.2 dB
   (signoff sim runs of 2026-12-24). The largest path left is the front
   end's ΔVBE, which stays up to 0.4 mV off for over 100 ns after a supply
   step while iref recovers.

6. Project rule script
======================

6.1 Two wide lines not counted
   Two wide lines closer than the wide-line space were not counted, because
   KLayout's shielded separation check takes the wide region's edges, which lie
   on the metal's own edges, as shields. The script turns shielding off and
   merges the markers, and the test m1-both-wide covers the case.

7. Supply ripple
================

7.1 Supply steps through the input switches
   The first integrator's input switches couple supply steps into vbe_l and
   vbe_h with about equal charge (2.5 fC for 50 mV). vbe_h carries eight times
   the capacitance and transconductance, so vbe_l moved eight times as far,
   up to 280 uV of dVBE at the sampling edge at slow_cold. 280 fF of MIM from
   vdd to vbe_h restores the 1:8 coupling ratio, and the kicks at p1 falling
   dropped to about 35 uV (ripple bench copies with one path quieted at a
   time, slow_cold).

7.2 OTA supply rejection
   With the OTAs and CMFBs of both integrators on a clean supply the ripple
   error at slow_cold falls from 432 uV to 133 uV, so the OTA path dominates
   what remains. In the OTA, bias_p follows vdd to 94 % and the folding nodes
   dip and overshoot by about 10 mV. Decoupling bias_p, bias_pc and bias_nc
   (1 pF, 0.48 pF, 0.48 pF) in a copy reached 44.15 dB nominal and made other
   ripple phases worse, so it was not kept. Not fixed yet.

7.3 Supply steps through the bias mirror gate
   With the specification's stimulus, a continuous 1 MHz square wave whose
   edges land 60 ns before a clk falling edge, the review run gave 43.83 dB at
   slow_cold sample 3. Copies of that run deck (slow_cold sample 3, reltol
   1e-4, eleven cycles of ripple from 7.34 us, the old post script's sample
   150 ns after each clk rise) with one path at a time on a clean supply:

   ========================================  ==========================================
   copy                                      worst increment error
   ========================================  ==========================================
   as drawn                                  166 uV (49.6 dB)
   bias block on a clean supply              104 uV
   the iref line's 1 pF to vdd, not vss      148 uV
   front end on a clean supply               289 uV (its 280 fF balance then moves
                                             vbe_h alone)
   first-integrator core on a clean supply   145 uV
   vcm_gen on a clean supply                 171 uV
   int2 and phase generator on a clean       147 uV
   supply
   ========================================  ==========================================

   A twin run without ripple split each increment's error into the front
   end's part (dVBE and VBE where p1 and p2 fall) and the rest. Two things
   carried it. First, the cycles whose sample came 10 ns after a ripple edge
   erred by 100 to 155 uV outside the front end, and the next increment gave
   it back: v1d jumped 282 uV 2 ns after a step and 128 uV 10 ns after it, and
   was back within 5 uV after 40 ns, with no change to the charge on Cint.
   That is the measurement, not the integrator (7.5). Second, the front end's
   part reached 215 uV of dVBE, and it followed the iref node. The line's
   capacitance to vss held iref while vdd stepped: for a 50 mV step the
   gate-source voltage of the bias mirrors moved by 17 mV 20 ns after the
   step and was back within 1 mV after 120 ns. The OTA bias node ib1 moved by
   8 mV, the front end's copy (xs0) carried the step into the trim chain
   (gate1 up 4.5 mV), and the master gate's gate-source voltage then drifted by
   up to 0.8 mV over 400 ns, which moved both VBEs by about 0.3 mV. With the
   line's 1 pF tied to vdd instead, the front end's part fell below 40 uV.

   Fix. 10 pF of MIM from iref to vdd in the bias block hold the mirrors'
   gate to vdd, so a step leaves Cline / (Cline + 10.5 pF) of itself on their
   gate-source voltage. In the same copy the front end's part fell to 33 uV and
   the worst error against the twin to 42 uV (sampled 130 ns after the clk
   rise). Three attempts were recorded on the way to the circuit now drawn:

   ========================================  ==========================================
   attempt (slow_cold sample 3)              result
   ========================================  ==========================================
   1. 10 pF from iref to vdd                 the front end's part below 33 uV at the
                                             60 ns phase; kept
   2. and 0.75 pF / 12 pF on vbe_l / vbe_h   an edge 20 ns before p2 falls gave
      for the settling of 7.4                -207 uV: the step moved vbe_l by 2.5 mV
                                             and vbe_h by 1.6 mV, 0.36 mV of dVBE
                                             left where p2 falls
   3. and 513 fF in place of 280 fF from     62.5 uV (58.06 dB) over every phase of
      vdd to vbe_h                           the new bench; kept
   ========================================  ==========================================

   Not kept: 30 pF from iref to vdd (the bias came up only at 5 us and the
   front end at 8 us, inside the clean reference), and the mirror gates behind
   2 Mohm with 2 pF to vdd (4 us: the gates had not reached iref by the
   reference). The 10 pF cost start-up time: the sink must pull them down by
   one gate-source voltage (6 pC) before the mirrors conduct, about 1.2 us at
   5 uA. The start-up bench still settles at 12.8 to 13.2 us (unchanged), and
   the mirror headroom stays at 136.8 mV (a capacitor changes no DC point).

7.4 The front end's settling at the sampling instant
   The first integrator's plates draw charge from vbe_l and vbe_h at the start
   of every phase: Cv comes from vss to vbe_l, and Cs from vbe_h to vbe_l and
   from vbe_l to vbe_h. With 6 pF on vbe_l behind about 17 kohm at trim code 0
   and 85 C (the npn's 1/gm and the sense switch), and 48 pF on vbe_h, each
   node took about 100 ns to come back against 195 ns of phase, and the kicks
   of successive phases added up. The value that counts is the one at which
   the OTA-side plate opens, as p1 or p2 falls: after that the top plate
   floats and the charge on Cs no longer follows the input plate. Measured 1
   ns before p1 and p2 fall (the falling edges themselves then kick vbe_l
   through the opening switches, which moves nothing stored), against the DC
   operating point of bias and front end alone, in copies of the ripple bench
   without ripple (the first integrator's extracted core as the load, as in
   the channel), typical corner, 10 us runs, dVBE minus its DC value in mV
   before p1 / before p2 falls:

   ==========================  =================  =================  ==================
   trim code, temperature      before (6 pF /     now (0.75 pF /     now, at p1d / p2d
                               48 pF)             12 pF)             falling
   ==========================  =================  =================  ==================
   0, -40 C                    +1.38 / +1.55      +0.005 / +0.016    +0.61 / +0.55
   0, 85 C                     +0.58 / +0.72      +0.044 / +0.042    +0.36 / +0.53
   31, -40 C                   +0.049 / +0.066    +0.006 / +0.003    +0.49 / +0.53
   31, 85 C                    +0.076 / +0.080    +0.014 / +0.008    +0.28 / +0.48
   ==========================  =================  =================  ==================

   The integrator confirms the instant: between the two circuits its clean
   bit-0 increment (about 1.02 dVBE) changed by -1.50, -0.60, -0.08 and -0.08
   mV in the four rows, against -1.48, -0.62, -0.05 and -0.07 mV predicted from
   the values before p1 and p2 fall, and -0.97, -0.29, +0.34 and +0.21 mV from
   those at p1d and p2d falling. The error was positive, not the -0.27 mV
   estimated from settling alone: the kicks did not die out within a phase,
   so vbe_l sat low at every sample (VBE 1.5 mV low at code 0 and -40 C) and
   dVBE high. It grew as the trim code fell and changed with temperature, so
   the swap kept it and a trim at code 16 did not see it. The whole channel at
   the typical corner read 5.19 C off before (CI run of 2026-12-25) and 2.41 C
   off now (signoff sim of the channel on this branch; slow_cold 1.28 and
   1.25 C, fast_hot 0.37 and 0.37 C).

   Fix. 0.75 pF on vbe_l and 12 pF on vbe_h shorten both time constants to
   about 29 ns at code 0 and 85 C and keep their ratio. Smaller capacitors take
   a larger supply step from the input switches (2.7 mV on vbe_l for 50 mV in
   p2), so the balance capacitor from vdd to vbe_h grew from 280 fF to 513 fF
   (7.3). The VBE branch's own error (VBE minus its DC value before p1 and p2
   fall) is now -0.01 to -0.06 mV, against -0.06 to -1.6 mV before. 1.5 pF on
   vbe_l left +0.06 to +0.15 mV.

7.5 The ripple bench at every phase, and its cost
   The bench now runs the specification's stimulus at every phase: five 2 us
   segments of a continuous 1 MHz square wave whose edges land 0, 20, 40, 60
   and 80 ns before a clk falling edge. The edges come 500 ns apart against a
   400 ns clock, so within a segment the last edge before each clk rise lands
   100 ns later in each cycle (modulo 500 ns), and the 25 cycles whose
   integrating phase ends under ripple see that edge at every 20 ns of its
   range, once each. Five cycles a phase are therefore the fewest that cover
   it, and fewer cycles a phase is no lever. Four changes came with it:

   * The sample. v1d is sampled 130 ns after each clk rise, or 190 ns after
     it when a ripple edge lies in the 60 ns before 130 ns, and the clean
     drift of v1d from 130 to 190 ns (the mean over the clean cycles of the
     same bit, 8 to 10 uV) is taken off such a sample. The old sample at 150
     ns counted the OTA's 40 ns recovery from an edge as an integrator error
     twice (7.3), about 130 uV at the 60 ns phase and up to 280 uV for an edge
     just before the sample; the method (per-cycle increments against clean
     ones of the same bit) is unchanged.
   * The bitstream. The old fixed pattern (half ones) walked v1 off by 14 mV a
     cycle at slow_cold and 7 mV at fast_hot, so the clean increments moved
     with v1 (bit 0 by 50 uV at v1d = -230 mV). An ideal first-order loop now
     picks bs from the sign of v1d held 2 to 4 ns after each clk rise, through
     two ideal switches with 0.1 mV hysteresis, so bs is always at a rail.
   * The warm-up. The clean reference was not settled at 5.2 to 7.2 us: the
     clean VBE-branch increment still drifted from -71.18 mV at 5.3 us to
     -71.28 mV from 9 us on (vcm_in, vcm_out and the integrators' common mode
     settling with about 1.5 us), so the ripple now starts at 8.2 us. Read
     from the same record (slow_cold sample 3) with the reference 0.8, 1.6
     and 2.4 us earlier, the worst error reads 67, 99 and 131 uV against 62.5
     uV (60.7 uV against a twin run without ripple). A shorter warm-up is no
     lever either.
   * Convergence. See the table of stopped runs below.

   Levers, one run each way (ngspice's counts from rusage all; CPU seconds of
   the ngspice process on this machine with other runs beside it):

   ==============================================  ==========================================
   run                                             figure, counts
   ==============================================  ==========================================
   copy of the old bench at the 60 ns phase,       162.8 uV; 22535 points accepted, 5746
   old circuit, reltol 1e-4, clock grid            rejected, 97255 iterations, 225 s
   the same without the grid                       165.4 uV (no increment moved more than
                                                   3.3 uV); 16404, 6975, 86485, 208 s
   new bench, new circuit, slow_cold sample 3,     54.6 uV (59.24 dB); 27371, 11524,
   reltol 1e-4, no grids                           142258, 371 s
   the same at reltol 1e-3                         62.5 uV (58.06 dB), no increment moved
                                                   more than 17 uV; 11411, 3736, 66181,
                                                   146 s
   the same at reltol 5e-4                         62.0 uV (58.14 dB); 15395, 5564,
                                                   88291
   ==============================================  ==========================================

   Stopped runs ('timestep too small', always naming xfe.xqa1, the npn that
   trips the check first):

   ==============================================  ==========================================
   bench setting                                   runs stopped of 18
   ==============================================  ==========================================
   reltol 1e-3, clock from 0, tanh loop            4: in the supply ramp (0.48, 0.80 us) and
                                                   6.7 ns after a clk fall (2.2, 3.4 us)
   reltol 5e-4, the same                           4 at fast_hot: 6.6 to 6.8 ns after a clk
                                                   fall (3.8, 11.4, 12.2 us) and at 1.6 us
   reltol 1e-3, switch loop, clock high until      1: slow_cold sample 4 at 0.49 us, in the
   1.4 us, breakpoints 5 to 11 ns after each       supply ramp
   clk fall
   the same and breakpoints every 5 ns through     0 (the CI-equivalent run below)
   the ramp (the bench now)
   ==============================================  ==========================================

   6.6 to 8 ns after a clk fall p2 rises and the integrating switches' gating
   changes; a step crossing that whole could not be recovered, as at the
   comparator's regeneration (4.5). With the clock held low through the ramp
   the first integrator's swap latch powered up as a balanced bistable and
   resolved there; held high (p1), it follows swap. At slow_cold the ramp
   also stopped runs as vdd passed about 0.5 V, with every device far below
   threshold, in copies with 3, 5 and 10 pF on iref alike; a breakpoint every
   5 ns through the ramp ran all six such copies (every 2 ns also did, at
   twice the cost). The original circuit passed the same ramp in the copies
   tried, so the longer start-up of the decoupled bias (7.3) is the likely
   trigger; a tighter reltol alone did not cure it.

   Cost now (the bench as committed: reltol 1e-3, breakpoints after each clk
   fall and through the ramp), from the 18 runs of signoff sim at the three
   corners and six samples: 13.3 to 13.8 thousand points accepted, 3.0 to 3.6
   thousand rejected and 65 to 75 thousand Newton iterations a run, 1.27
   million in all; ngspice's analysis time 147 to 194 s a run with five runs
   and other work beside it. One run alone (slow_cold sample 3) took 190 s of
   user time beside about eight others, 2.8 ms an iteration; the old bench's
   runs here took 2.3 ms an iteration (225 s for 97255), which puts one run at
   about 2.7 CPU-minutes and the 18 at about 49. The breakpoints after each
   clk fall cost about 12 % of the iterations and those through the ramp about
   2 %; a reference starting 0.8 us earlier would save 4 % and move the
   figure by about 5 uV.

   Figures (signoff sim signoff/giatherm.toml ripple, all three corners, six
   samples, this branch): typical 55.08 to 60.04 dB (worst sample 6, 88.1
   uV), slow_cold 55.48 to 60.20 dB (worst sample 4, 84.2 uV), fast_hot 52.62
   to 57.84 dB (worst sample 2, 116.9 uV). Samples 1 to 6 in dB: typical
   59.92, 59.09, 59.45, 57.55, 60.04, 55.08; slow_cold 57.60, 60.20, 58.06,
   55.48, 55.61, 55.94; fast_hot 53.69, 52.62, 55.04, 54.87, 57.84, 55.04. The row
   is met at every corner and sample, 7.6 dB above its limit at the worst;
   the stretch goal (60 dB) is missed in 16 of the 18. The worst increment at
   fast_hot ends the cycle whose p1 falls 100 ns after an edge (the segment
   whose edges land 0 ns before a clk falling edge), the 60 to 160 ns window
   of the review.

7.6 The iref line
   The line from the reference source to the iref pin holds capacitance to
   vss, and the decoupling of 7.3 keeps Cline / (Cline + 10.5 pF) of a supply
   step on the mirrors' gate-source voltage; the charge Cline times the step
   still has to come through the five diodes. make iref-line ran the worst
   segment (edges 0 ns before a clk falling edge) at fast_hot, samples 1 and
   2, with the line at 1, 5 and 10 pF (signoff sim, this branch):

   ========================================  ==========================================
   line to vss                               worst error, samples 1 / 2
   ========================================  ==========================================
   1 pF                                      81.8 / 64.5 uV (55.73 / 57.79 dB)
   2 pF (the CI bench, every phase)          103.4 / 116.9 uV (53.69 / 52.62 dB)
   5 pF                                      195.2 / 234.8 uV (48.17 / 46.57 dB)
   10 pF                                     300.0 / 353.1 uV (44.44 / 43.02 dB)
   ========================================  ==========================================

   The error grows about in proportion to the line's capacitance, and the
   row fails between 5 and 10 pF. The CI bench now carries 2 pF, the worst of
   an on-die reference wire: a few millimetres of minimum-width metal (0.1 to
   0.2 fF/um to vss and neighbours) and the source's output capacitance stay
   within it. A reference brought in from a pad or a long route must be
   buffered near the macro or held under about 5 pF; the macro's port
   description should say so.
