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
   channel and startup benches include it (the grid is now the one of
   section 9.1); the ripple bench, which has no comparator, carries its own
   shorter grid (7.5). Runs with `signoff sim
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

4.7 Start-up figure set by the bench's own reset
   The start-up bench held rst until 12.19 us, 2 us after the supply ramp,
   so its 12.8 to 13.2 us was the bench's release plus a cycle. Each output
   common mode was judged against its own last samples, so a block left at
   zero current would have passed. rst now falls 10 ns before the first clk
   falling edge after the ramp (10.19 us), the front end runs at trim code 0,
   vbe_l and vbe_h are judged at each p1 end against their final values
   (0.1 mV) and against the DC operating point of an unloaded front end in a
   second analysis of the same deck (2 mV), and the common modes against the
   DC vcm_out (20 mV). The run ends at 20.4 us. Runs with `signoff sim
   signoff/giatherm.toml startup --corner C --samples 0` on the present
   layout (2026-12-25) gave 14.80 us at typical, 16.01 us at slow_cold and
   15.60 us at fast_hot, each set by vbe_l settling to 0.1 mV, which ended
   0.07, 0.53 and 0.44 mV from its unloaded DC value. A run takes 4.4 to
   5.0 minutes on one thread (266 s at slow_cold, 272 s at fast_hot, 300 s
   at typical beside seven other runs).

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

5.10 VBE plates drawing charge from vbe_l
   The charge-balance bench (benches/charge_balance.sp) gives a charge
   ratio of 0.47950 at typical on the core as first drawn, against 0.47640
   from the same deck's DC front end with alpha = 10, an error of 0.00310,
   and 0.00565 at slow_cold and 0.00128 at fast_hot (the bench's deck from
   `signoff sim signoff/giatherm.toml charge_balance --corner C --samples 0`
   run by ngspice with the first layout's flat extraction, 2026-12-25). The
   same deck with schematic leaves (`--schematic`) gives 0.000016, 0.00047
   and 0.00027. At typical vbe_l dropped by about
   9 mV at the start of every phase and recovered with a time constant of
   about 68 ns, so it was still 0.48 mV low when the plates opened, and the
   sampled dVBE was 0.44 mV high. vbe_h moved by only 1.1 mV and recovered
   to 44 uV.

   Each phase connects one VBE plate (vip or vin) to vbe_l from vss, so every
   capacitance of that plate to a net other than vbe_l and its own dVBE plate
   draws C VBE from vbe_l, and a coupling between vip and vin, which always
   move in opposite directions, draws twice that. The flat extraction held
   41 fF between vip and vin (17.7 fF in the switch leaf's adjacent spines and
   tracks, 14.6 fF in the core channel, 8.9 fF in the array's spines), which
   is about 50 fC a phase at 27 C against the 2.5 fC left over between Cs
   dVBE and Cv VBE. A copy of the flat netlist without that one capacitor
   read an error of 0.00055 at typical and vbe_l within 10 uV of its DC
   value at the sampling instant (an earlier version of the bench with 20
   counted steps).

   The VBE plates now run only beside their own dVBE plate or a vbe_l or
   vbe_h track, which cost nothing or half as much. In the core channel
   each sits between two tracks of its own dVBE plate (dip vip dip din vin
   din), the switch leaf's rank starts with vip and dip and ends with din,
   vin and a second vbe_h spine, and the array's spine order starts with
   vip and ends with vin. The coupling between vip and vin fell to 1.6 fF.
   The error is now 0.00041 at typical, 0.00130 at slow_cold and 0.00037 at
   fast_hot (same command on the present layout, 2026-12-25), against the
   row's 0.0005.

5.11 Charge-ratio error left in the drawn core
   After the fix of section 5.10 the charge-balance deck reads 0.47683 at
   typical against 0.47640 (a version of the bench with twelve counted
   steps; the present one reads 0.47681). Copies of the flat netlist of
   that run, each with one group of capacitors removed (ngspice on the
   run's deck at typical, 2026-12-25), split the rest as follows.

   ======================================================  ============  ============
   capacitors removed                                      charge ratio  swap halves
   ======================================================  ============  ============
   none                                                    0.47683       0.0028 apart
   vop to vin 0.42 fF, von to vip 0.21 fF                  0.47529
   dop to din 1.71 fF, don to dip 1.93 fF                  0.47772
   switch-leaf gate lines to summing nodes and top plates  0.47611       0.0023 apart
   switch-leaf gate lines to vss, vdd and each other       0.47684       0.0002 apart
   ======================================================  ============  ============

   A top plate facing the other side's input plate subtracts from its
   branch's charge, so the first two groups take 0.6 % from Cv and 0.35 %
   from Cs, which moves alpha by about 0.25 %. They come from the top-plate
   island of each unit facing the bottom plate of its right-hand neighbour:
   eighteen Cs units face a unit of the other side, and the four Cv units
   sit in a checkerboard at the centre. A placement without such
   neighbours needs dummies on both sides of every Cv unit, and the array
   holds four. The 58 couplings of the gate lines (gvc, gdc, gds, gdsb, fa,
   fab, fb and the swap latch's lx and lz) to summing nodes and top plates
   are 20 to 90 aF each and unequal between the sides (sump to gvc 89 aF
   and none to sumn, dop to fb 88 aF and don to fb 21 aF). Each 50 aF of
   such a difference carries about 0.06 fC a cycle on a 1.2 V edge, the
   whole 0.0005 of the row. Without the gate lines' own capacitance to
   vss, vdd and each other the two swap halves agree, so those loads set
   the halves apart, most likely through the switching edges; the swap
   removes that difference from the mean, as it is meant to. None of these
   is changed.

5.12 Charge-ratio row at slow_cold
   At slow_cold the same deck gives 0.00047 with schematic leaves and
   0.00130 with the drawn core, against 0.0005. Most of it is the front
   end: vbe_l (6 pF behind the npn's 1/gm at code 16) has not recovered
   from the phase's sampling charge when the plates open, and at -40 C the
   Cv VBE draw is no longer balanced by Cs dVBE. In a copy of the flat
   netlist, removing every remaining parasitic of vip and vin except to its
   own top plate and its own dVBE plate moved the error to -0.00096, so no
   amount of VBE-plate wiring alone meets the row at all three corners. The
   row stands unmet at slow_cold.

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
   buffered near the macro.

   On the bench with the segments of 7.10 and the whole bench at a 5 pF
   line (cref = 5 pF, signoff sim, 2026-12-26), fast_hot samples 1 and 2
   read 45.05 and 45.64 dB (279.6 and 261.2 uV) and slow_cold samples 1 and
   2 45.44 and 46.90 dB, against 49.80 dB at worst with 2 pF. Their worst
   cycles have an edge about 100 ns before the clk rise, the slow path of
   this section, now met with both directions of the step. So 5 pF leaves
   the row at its limit, and the port description asks for a line of about
   2 pF, as in the bench, or a buffer near the macro.

7.7 A ripple run stopped in the CI run
   In the CI run of 2026-12-25 on a fresh clone (commit 5a32265), 17 of the
   18 ripple runs met the row, from 53.32 dB (slow_cold sample 3) to
   58.51 dB, and slow_cold sample 6 stopped with 'timestep too small' at npn
   xfe.xqa1 at 2.81 us, 8 ns after a clk rise, so the row was not measured.
   That run's deck rerun by ngspice with one option changed, the same day:
   gear at reltol 1e-4 ran through (54.82 dB, 287 s) and trap at reltol
   1e-3 ran through (54.04 dB, 98 s). Trap over all 18 runs (`signoff sim -j
   4 signoff/giatherm.toml ripple --samples 6`) stopped in four of the six
   fast_hot samples (the first at 8.60 us) and met the row in the other 14
   (53.99 dB at worst). The bench keeps gear at reltol 1e-3; the row stands
   in signoff/pending until every run goes through. Not fixed yet.

7.8 The ripple bench on the transistor comparator
   The ripple bench now takes bs and bs_b from the comparator of the macro
   (cells/comparator.spice), driven by the second integrator's outputs cmpp
   and cmpn and strobed by the phase generator, with the same instance and
   the same 20 fF loads on bs and bs_b as the whole channel. The ideal
   first-order loop of 7.5 (a VCVS on v1, a tracking switch, a hold
   capacitor and two ideal switches) and the 50 fF load on the strobe are
   gone, and swap stays low. The modulator's second-order loop keeps v1
   bounded at every corner. Over the 18 runs below, v1d at the early sample
   stayed within -88 and +72 mV from 2.3 us on, and bs settled 1.4 to 9.3 ns
   after each clk rise (2.1 to 2.9 ns at typical, 5.4 to 9.3 ns at
   slow_cold), long before the p2 in which the post script reads it. The
   post script is unchanged, and a test now covers a bit that settles 10 ns
   after the rise.

   Two other changes came with the comparator:

   * Reset. rst is released 10 ns before the clk fall at 2.2 us instead of
     on the rising edge at 2 us, so the first strobe follows an integration
     (4.2). The reference still takes the 2 us before the ripple at 8.2 us.
   * Time-step grid. The clock carries the channel bench's grid (0.2 ns over
     the 2 ns after every clk edge and 0.5 ns from 2 to 14 ns after each
     rising edge, 4.5 and 9.1) beside the bench's own breakpoints every
     0.5 ns from 5 to 11 ns after each falling edge and every 5 ns through
     the supply ramp.

   Variants were run once each on the deck of typical sample 2 (ngspice on
   one thread, 2026-12-25, beside two to eight other runs). CPU seconds are
   given only for runs made at about the same load. The breakpoints after the
   rising edge are needed, but their spacing costs little, because the
   circuit takes short steps there anyway:

   ==============================================  ==========================================
   variant                                         result
   ==============================================  ==========================================
   gear, reltol 1e-3, both grids (the bench)       57.04 dB (70.28 uV); 19637 points
                                                   accepted, 2284 rejected, 79759
                                                   iterations, 220 CPU s
   the same without the 0.2 ns window after        57.10 dB; 18167, 2602, 78844
   the falling edge
   the same, also with 1 ns steps from 2 to        57.11 dB; 16410, 2820, 77129
   14 ns after the rising edge
   no breakpoints after the rising edge (the       stopped at 8.80675 us, 6.75 ns after a
   old bench's grid)                               clk rise ('timestep too small' at npn
                                                   xfe.xqa1)
   trap, reltol 1e-3, both grids                   stopped at 10.6038 us, 3.8 ns after a
                                                   clk fall (the same message)
   maximum step 40 ns instead of 20 ns             54.69 dB (92.18 uV); 19383, 2301, 79313
   reltol 2e-3, both grids                         57.20 dB (69.01 uV); 17190, 1414, 66915,
                                                   187 CPU s
   the old bench with its ideal loop               57.54 dB (66.37 uV); 13624, 3315, 72106,
                                                   176 CPU s
   ==============================================  ==========================================

   The maximum step moves the figure by 22 uV, so the bench keeps 20 ns.
   reltol 2e-3 saved 16 % of the iterations and read 1.3 to 2.6 uV below
   1e-3 in the first three typical samples, but over the 18 runs typical
   sample 5 stopped at 3.20226 us, 2.3 ns after a clk rise ('timestep too
   small' at npn xfe.xqa1), and that set was stopped there. The bench keeps
   gear at reltol 1e-3.

   All 18 runs of the bench went through with no stop and met the row at
   every corner (`signoff sim -j 3 --out build/signoff/ripB
   signoff/giatherm.toml ripple --corner typical,slow_cold,fast_hot
   --samples 6`, after `make layout`, 2026-12-25). The deck of slow_cold
   sample 6 on the old bench, rerun on the same tree, still stopped at
   2.80795 us, 8 ns after a clk rise and inside the new grid's window; on
   the new bench it ran through. The figures in dB are given in the
   following table:

   =========  =====  =====  =====  =====  =====  =====  =============================
   corner     1      2      3      4      5      6      worst
   =========  =====  =====  =====  =====  =====  =====  =============================
   typical    54.23  57.04  57.94  58.02  56.66  57.10  54.23, sample 1 (97.1 uV)
   slow_cold  54.73  55.33  55.76  56.60  54.08  54.24  54.08, sample 5 (98.9 uV)
   fast_hot   54.05  55.53  55.70  57.41  56.18  54.53  54.05, sample 1 (99.1 uV)
   =========  =====  =====  =====  =====  =====  =====  =============================

   The worst run is 9.05 dB above the limit, and the stretch goal (60 dB) is
   missed in all 18. The clean increments spread by 2.3 to 28.0 uV. On the
   same decks the old bench read 57.54 dB (typical sample 2) and 56.94 dB
   (fast_hot sample 1), so the modulator's own loop takes up to 2.9 dB from
   the figure. The ideal loop held v1 within one step of zero.

   Cost. A run took 19.2 to 19.8 thousand accepted points, 2.2 to 2.7
   thousand rejected and 77.8 to 82.0 thousand Newton iterations, 1.43
   million in all against 1.27 million on the old bench (7.5). ngspice's
   analysis time was 218 to 280 s a run, with three of these runs and
   three to eight others on the eight cores. Run side by side on the same
   deck, the new bench took 1.25 to 1.33 times the CPU time of the old one
   (typical sample 2: 220 against 176 s, fast_hot sample 1: 229 against
   172 s), because it has more time points and 61 more MOS instances to
   evaluate at each iteration. Scaled from the old bench's 2.7 CPU-minutes
   (7.5), a run costs about 3.4 to 3.6 CPU-minutes and the 18 about 61 to
   65, against about 3 a run in the CI budget (signoff/pending). No lever
   tried here brings it down without a stop or a moved figure. Not fixed
   yet.

7.9 A ripple bench from the operating point
   To save the 8 us of warm-up after the supply ramp, the bench was run from
   its operating point (clk high, rst asserted, the phase generator's nodes
   set as in p1 and the CMFB nodes aided at time zero as in the
   charge-balance deck), with rst released at 690 ns, the clean reference
   from 2.5 to 4.5 us and the same five segments after it, 14.7 us in all.
   At typical, samples 1 to 3 (signoff sim, 2026-12-25) read 55.56, 55.16
   and 52.82 dB against 54.23, 57.04 and 57.94 dB from the ramp, with the
   reference's spread at 13.0, 1.4 and 12.5 uV, and took 66 thousand
   iterations a run against 80 thousand. Sample 3's worst error doubled
   (114 against 63 uV), so the slow nodes that the ramp leaves 8 us to
   settle are not at their switching steady state at the operating point
   either. The bench keeps the ramp.

7.10 Supply steps a few ns before p1 or p2 falls
   The bench's five segments put the ripple's edges at multiples of 20 ns
   before a clk edge, so none landed in the few ns before the plates open.
   A supply step there is taken by the integrator before vbe_l and vbe_h
   have recovered from it, and the two nodes do not move alike: the first
   integrator's input switches put about the same charge on both, the 513
   fF from vdd to vbe_h makes up the difference only on average, and vbe_l
   has an eighth of the capacitance. The bench now carries four more
   segments with a supply fall and a supply rise 3 and 5 ns before a clk
   rise, which also put the same edges 3 and 5 ns before a clk fall. On the
   circuit as landed all 18 runs met the row (signoff sim, three corners,
   six samples, 2026-12-26): typical 52.07 to 55.01 dB, slow_cold 49.80 to
   52.29 dB, fast_hot 50.23 to 55.08 dB. The worst cycles are all of the
   new kind, a step 3 to 5 ns before p1 or p2 falls with bs = 0, up to
   161.9 uV at slow_cold sample 5 (a fall before p1 falls), against 99.1 uV
   at worst on the old bench. Each such edge comes once a run, so the bit
   of its cycle is the modulator's: over the 18 runs, cycles with bs = 0
   and bs = 1 both met a rise in the 10 ns before a clk rise in 14 runs
   (the first segment adds one 0.3 ns before it) and a fall in 11, and both
   bits met both directions at every corner over its six samples.

   A copy with the bitstream forced through resistors from a fixed second-
   order pattern and a twin run without ripple (fast_hot, no mismatch, a
   fall 5 ns before the clk rise) read 12 uV in a bs = 0 cycle at a pattern
   density of 0.477, where v1d had walked to +250 to +400 mV, a state the
   modulator does not reach (its v1d stays within -90 and +70 mV), and 116
   and 124 uV at the density of the balance, 0.572, with dVBE 0.64 mV off
   the twin's where p2 falls. A figure near 300 uV at this phase was not
   reproduced here; the forced copies drive clk, rst, swap, trim and bs
   from ideal sources through resistors, not from the kit's buffers.

   The paths were split in such copies, one block at a time on a clean
   supply (one nominal run and its twin each, 2026-12-26): before p2 falls
   at fast_hot (a fall 5 ns before the clk rise, bs = 0) and before p1
   falls at slow_cold (a fall or rise 3 ns before the clk fall, bs = 0;
   these runs carried attempt 1's tail capacitor).

   ========================================  ==============================================
   copy                                      worst error, before p2 falls / before p1 falls
   ========================================  ==============================================
   all on the rippled supply                 110, 124 uV / 168 to 184 uV
   front end and bias clean                  553, 558 uV / 557 to 568 uV
   first integrator's switch leaf clean      256, 269 uV / 608 to 619 uV
   first OTA and its CMFB clean              63, 76 uV / 270 to 281 uV
   ========================================  ==============================================

   With the front end clean, 1 ns after a 50 mV step vbe_l had moved by
   2.57 mV and vbe_h by 0.43 mV before p2 falls, and by 1.53 and 0.21 mV
   before p1 falls: with about 1.5 pF on vbe_l, the first integrator puts
   about 45 fF of supply coupling on each node, of which the switch leaf's
   PMOS junctions on vdd and its gates make about 40 fF by hand. In p2 with
   bs = 0 the OTA adds more on vbe_l, since the summing nodes' common mode
   follows the OTA's tail and reaches both nodes through Cs with equal
   charge. So the balance that suits p2 leaves vbe_h overcompensated when
   p1 falls, and the best value also moves with the corner. Three attempts
   were recorded:

   ========================================  ==========================================
   attempt                                   result
   ========================================  ==========================================
   1. 0.62 pF of MIM from the first OTA's    fast_hot 52.15 to 55.45 dB, slow_cold
      tail to vss, drawn (holds the tail     46.29 to 50.88 dB (242.5 uV, a step before
      through a step)                        p1 falls), typical: three of six runs
                                             stopped with 'timestep too small' at npn
                                             xfe.xqa1 2.3 ns after a clk rise (4.40,
                                             12.00, 16.40 us); not kept
   2. the balance capacitor alone, and with  forced copies at slow_cold and fast_hot,
      the switch leaf's input PMOS in wells  513 and 216 fF each: the error of each
      on vbe_h (by hand about 25 fF less on  case is linear in the capacitor, and the
      each node)                             cases want 380 to 640 fF (290 to 550 fF
                                             with the wells); by linear interpolation
                                             the best single value leaves 129 uV (128
                                             uV with the wells) against 184 uV now, no
                                             gain in the spread, so not run on the
                                             bench
   3. the wells on vbe_h, 1.2 pF from the    slow_cold 50.61 to 54.86 dB, fast_hot
      tail to vss and 320 fF of balance,     51.61 to 55.69 dB, typical: two of six
      drawn (forced copies predicted 98 uV)  runs stopped in the same way (16.00, 17.20
                                             us), the other four 52.14 to 59.13 dB; not
                                             kept
   ========================================  ==========================================

   The figures of attempts 1 and 3 come from the bench as committed
   (signoff sim, three corners, six samples, 2026-12-26), with DRC and LVS
   of the drawn core clean. Attempt 3 gains 0.8 dB at slow_cold and 1.4 dB
   at fast_hot, less than the spread of the samples, and a tail capacitor
   stopped runs at the typical corner in both attempts, which a CI run
   cannot pass. The circuit stays as landed, and the row stands met at
   every phase that the bench now carries, 49.80 dB at worst. What would
   remove the cause is a supply coupling into vbe_l and vbe_h in the ratio
   of their capacitance in both phases, not a balance capacitor; the
   summing nodes' common mode in p2 is the part that no capacitor to vdd
   can balance. Not fixed yet.

8. Model and trim
=================

8.1 Branch gain of the drawn core over temperature
   The charge-balance deck on the extracted core (typical, no mismatch, run
   by the model_error command, 2026-12-25) gave a dVBE-branch gain of
   1.0059, 1.0027 and 0.9964 at -40, 27 and 85 C against 2 Cs dVBE of the
   same deck's DC front end, while the VBE branch stayed at 0.9990 to 0.9994.
   The mean of the two halves therefore read +0.92, +0.48 and -0.61 C from the
   DC balance. A gain linear in temperature left 83 uV of the steps
   unexplained, and with the scaling fitted on the DC sweep the model read
   1.12 C off after trim at 80 C and 1.32 V. The model now takes a quadratic
   term of that gain from the three runs, and the scaling is fitted on the
   model at the typical corner, which brings the same case to 0.50 C. The
   cause in the core is not found.

8.2 Count residue with the swap
   The swap inverts the loop at the half and negates the integrator states,
   so the count carries [v1(N) - 2 v1(N/2)]/(c - a) in place of the
   -v1(N)/(c - a) of a loop without it. On the model (model_error with the
   unit-count branch charges, typical and slow_cold, six samples each) the
   largest residue over -40 to 85 C and the three supplies was 0.22 to 0.31 C a
   reading with the swap as built and 0.09 to 0.11 C with the swap held low,
   and it took up to 0.21 C of the error after trim. That is above the
   0.17 C budgeted for it. The circuit was not changed.

8.3 Whole channel stopped in the channel_model bench
   The channel deck run by channel_model on the command's cells stopped with
   'timestep too small' at npn xdut.xfe.xqa1 at the typical corner, without
   mismatch: at 12.2 us before the drawn core's VBE-branch plates were moved
   apart, and at 103.6 us after (2026-12-25, 22.5 CPU-minutes), short of the
   108.4 us that its 256 counted cycles need. This is the symptom of 4.5. The
   deck, options and time-step grid are those of the channel bench, and the
   channel bench itself, run by `signoff sim signoff/giatherm.toml channel
   --corner typical` on the same tree, stopped at the same 103.602 us at the
   same device. From the
   stopped record, the charge balance of the first integrator's steps was
   0.479581 with swap low (120 steps) and 0.474636 with swap high (107
   steps), against 0.478578 and 0.475796 from the model with the
   charge-balance deck's steps at 27 C. The halves differ by 0.0010 and
   0.0012, more than the 0.0008 of the project's row, while their means
   agree within 8e-5, so the channel splits the halves further apart than the
   13-cycle charge-balance deck does. These figures come from an incomplete
   run and are not the row's.

8.4 Trim steps not geometric to the last microvolt
   A fit of ln(I(n)/I(16)) as a sum of one step for each trim bit leaves up to
   0.23 mV of VBE (about 0.06 C) at some codes at every corner, because the
   stages' ratios shift a little with the codes of the other stages. The
   model keeps the per-bit form, and this residual is printed by model_error.

8.5 Charge-balance deck stopped in some mismatch samples
   Run by the model_error command at -40, 27 and 85 C and 1.2 V (signoff sim
   model_error --samples 6, commit 6f4a1ac, 2026-12-25), the charge-balance
   deck stopped in samples 1 and 5 at typical and sample 1 at fast_hot with
   'timestep too small' at npn xfe.xqa1 at 85 C, 0.9 and 3.3 us into the
   transient, which are both clk rising edges. In samples 1 and 5 at
   slow_cold its operating point failed at -40 C ('Transient op failed').
   Those runs gave no error figure.

   The stops did not return on the present tree. The command's own decks
   for typical samples 1 and 2 ran through (signoff sim model_error --corner
   typical --samples 6, stopped after those two samples), and so did the
   five failing cases when their decks were written by the same procedure
   from the command's netlist and a header with the sample's seed, both with
   the deck of 6f4a1ac and with the present 14-cycle deck. The VBE-branch
   plates of the drawn core have moved since. As in 4.5, such a stop moves
   or vanishes with any small change, and the cause is not proven. The
   likely one is that of the whole channel: a step across the edges of clk,
   p1, p2 and their delayed copies, where the kit's MOS model has no Newton
   limiting.

   Breakpoint grids after the clk edges were tried. Each variant was run
   once at typical without mismatch, 27 C and 1.2 V (decks written by the
   model_error command's procedure on its netlist, ngspice on one thread,
   2026-12-25). CPU times were taken beside six to eight other runs on eight
   cores, so the iteration counts are the better measure of cost.

   ===================================  ==========  ======  =====  ========  ========
   method, grid, maximum step           iterations  points  CPU s  mu        offset
   ===================================  ==========  ======  =====  ========  ========
   gear 1e-4, none, 2 ns (reference)    44521       13080   110.6  0.476750  0
   gear 1e-2, none, 2 ns (deck)         9912        3213    25.3   0.476812  +6.2e-5
   gear 1e-2, channel grid, 2 ns        16108       5566    37.4   0.476742  -8e-6
   trap 1e-2, channel grid, 2 ns        16910       5436    43.3   0.476736  -1.4e-5
   gear 1e-2, channel grid, 5 ns        13254       4104    39.4   0.476746  -4e-6
   gear 1e-2, both-edge grid, 10 ns     16543       5096    48.1   0.476766  +1.6e-5
   gear 1e-2, 0.2 ns grid, 2 ns         12586       4280    37.2   0.476736  -1.4e-5
   gear 1e-2, 0.2 ns grid, 5 ns         9685        2792    31.3   0.476743  -7e-6
   gear 1e-2, 0.2 ns grid, 10 ns        8645        2310    29.4   0.476750  0
   ===================================  ==========  ======  =====  ========  ========

   The channel grid is that of benches/clock.inc (0.2 ns over 2 ns after
   both edges and 0.5 ns up to 14 ns after the rising edge). The both-edge
   grid adds the 0.5 ns steps after the falling edge too, and the 0.2 ns
   grid is the first part alone. Every grid removes most of the offset that
   reltol 1e-2 leaves, because the error is made in the steps across the
   edges. The deck's swap halves read 0.478234 and 0.475390 against 0.479135
   and 0.474366 of the reference, and 0.479121 and 0.474351 with the 0.2 ns
   grid at 2 ns. Trap took more iterations than gear on the same grid.

   The short grids made the deck less robust in the model's conditions
   (samples 1 to 6, -40, 27 and 85 C, 1.2 V). With the 0.2 ns grid at 10 ns,
   37 of 54 cases were run and two stopped (typical sample 6 at 27 C and
   slow_cold sample 1 at 85 C, at 0.707 and 4.709 us). At 2 ns, 18 cases
   were run and typical sample 4 at 85 C stopped at 1.904 us. Each stop was
   4 to 9 ns after a clk falling edge, past the grid, at npn xfe.xqa1
   ('timestep too small'). The deck without a grid and the both-edge grid
   at 10 ns ran through all three cases, and the both-edge grid also ran
   through the five cases that stopped on 6f4a1ac. The both-edge grid takes
   1.67 times the deck's iterations (about 42 CPU-seconds a run, scaled from
   the deck's 25), beyond the model command's budget, and no variant was run
   over all 54 cases. The deck without a grid ran through in each of the 29
   cases run with it on the present tree (every sample at typical 85 C and
   at fast_hot 85 C and slow_cold -40 C, and the cases above). The deck is
   therefore unchanged. A nodeset from a DC run of the
   front end was not tried for the operating point at -40 C, because no
   present sample fails there. Not fixed yet.

   In the CI run of 2026-12-25 on a fresh clone (commit 5a32265) 17 of the
   18 model_error runs gave a figure, from 0.424 to 0.845 C, and fast_hot
   sample 3 stopped at -40 C with 'timestep too small' at npn xfe.xqa1
   (2.30 us). The deck written by that run, rerun alone by ngspice, stops at
   the same instant, so the stop follows the deck and not the load. With
   one option changed that case ran through at gear reltol 1e-3 (51 s),
   gear 5e-3 (29 s) and trap 1e-2 (32 s). Over all 18 samples, gear at 5e-3
   stopped in four (typical 6, slow_cold 1 and fast_hot 2 of 6), so
   tightening the tolerance only moves the stops. At typical without
   mismatch, trap at 1e-2 reads mu 2.6e-4 below gear at 1e-4 (0.476949
   against 0.477213) and gear at 1e-2 1.2e-4 above it, so trap is also the
   less accurate. The deck keeps gear at reltol 1e-2 and the row stands in
   signoff/pending.

   Since every tolerance tried only moved the stops, the model's command now
   runs a charge-balance deck that stops with 'timestep too small' once more
   with gear at reltol 1e-3 added, which ran through in each stopped case
   tried, and fails if that run stops too. It prints charge_reruns and names
   each rerun with the time of its stop. The charge-balance bench itself
   (one deck at each corner's own temperature) has no such second run.

8.6 Swap halves of the channel wider apart than the model's
   channel_model at fast_hot and slow_cold (no mismatch, 27 C, 2026-12-25)
   gave the charge balance of the first integrator's steps in each swap half
   of the whole channel and of the model, whose branch steps come from the
   13-cycle charge-balance deck at the same point.

   =========  ==================  ==================  ==============
   corner     channel low, high   model low, high     largest delta
   =========  ==================  ==================  ==============
   fast_hot   0.482372, 0.476473  0.480089, 0.479260  0.002787
   slow_cold  0.476367, 0.472418  0.476355, 0.471925  0.000493
   =========  ==================  ==================  ==============

   The cause is the deck's tolerance, not the circuit. Runs of the typical
   deck by ngspice on one thread (the deck as written by signoff sim, one
   change each, 2026-12-25), against the channel's halves at typical
   (0.479640 and 0.474821, trap at reltol 1e-3 with the clock's grid; fitted
   over cycles 1 to 20, 8 to 40, 40 to 80 and 80 to 127 of the low half they
   read 0.479635 to 0.479640, so the half does not drift):

   ============================================  ==================  ==========
   deck                                          low, high           iterations
   ============================================  ==================  ==========
   gear 1e-2, 2 ns step (the deck as it was)     0.478759, 0.475903  9894
   the same, bits alternating 1 0                0.478593, 0.475939
   the same, comparator on the int2 outputs      0.478760, 0.475902
   the same, 30 cycles more before the counted   0.478730, 0.475918
   gear 1e-4, 2 ns step                          0.479600, 0.474826  44466
   gear 1e-2, 0.2 ns breakpoints over 2 ns       0.479594, 0.474822  9432
   after each clk edge, 5 ns step (deck now)
   the same with a 2 ns step                     0.479598, 0.474826  12413
   the same with a 10 ns step                    0.479615, 0.474836  8602
   ============================================  ==================  ==========

   Neither the bit pattern, nor the comparator's kickback, nor a longer start
   moves the halves; reltol 1e-2 without the grid reads each half about 9e-4
   toward the other, while their mean stays within 1.2e-4. The deck now
   takes the grid and the 5 ns step. A fit of the channel's steps with a term
   for the previous bit left it below 6 uV of the 55 to 60 mV steps, so the
   model needs no memory term.

   On the new deck the charge-balance row reads 0.00081 at typical, 0.000665
   at slow_cold and 0.000858 at fast_hot (signoff sim, 2026-12-25), against
   0.00093, 0.00047 and 0.00101 before: the met slow_cold figure of the old
   deck came from its tolerance. In the CI run of commit 388dda9 the model's
   halves, taken from the new deck, agreed with the channel's within 4.3e-5
   to 5.5e-5 at the three corners, and the row of each half is met.
8.7 Integrating capacitors flipped with the swap
   The residue of 8.2 is removed in the circuit. The two Cint groups of the
   first integrator change places with swq, each keeping its charge and its
   orientation: group a runs from sump to outn with swq low and from sumn to
   outp with swq high, and group b the other way round. The physical v1 then
   changes sign at the swap together with the loop's inversion, the state in
   the loop's sense is continuous, and the count carries -v1(N)/(c - a). swq
   changes only in p1, while the integrator holds. Cint2 of the second
   integrator flips the same way, so v2 also keeps its sign in the loop's
   sense. The switches are listed below.

   ==================  ==========================  ============================
   devices             size                        connects
   ==================  ==========================  ============================
   xf_s1 to xf_s4      NMOS 4u                     Cint top plates, sump, sumn
   xf_o1 to xf_o4      TG 8u/16u, two fingers      Cint bottom plates, outp,
                                                   outn
   xn_k1 to xn_f4      NOR pair, 0.5u/1u           enables keep and flip
   int2 xf_s, xf_o     NMOS 1u, TG 4u/8u           Cint2 plates, sum2p/n, v2p/n
   ==================  ==========================  ============================

   The summing-node ends break before they make. keep falls from the swap
   latch's own node lx, ahead of swq, and flip rises only after swqb has
   fallen, so both top plates float while the output ends change over and no
   overlap there can share the two groups' charge. The PMOS of every output
   TG sits in a well on vcm_out. A first cut with 4u/8u TGs and their wells
   on vdd reached 19 kohm near vdd/2 at slow_cold (DC sweep of one TG at ss,
   1.08 V, -40 C), which took int1_loop's differential margin at slow_cold to
   65.5 deg. The present TGs reach at most 2.9 kohm there. The second
   integrator's flip is gated from swq and swqb directly, since v2 holds no
   count. Benches that keep swap low, or drive a fixed bitstream, use int2,
   which holds Cint2 in its swq-low place; giatherm uses int2_flip.

   Layout coupling to a plate that flips with swq enters both halves with
   the same sign, where the same coupling to an output changed sign with the
   swap and cancelled. An earlier layout read a charge-balance error of
   0.00135 at slow_cold with the halves only 0.0006 apart. Rerunning that
   deck on its own extracted netlist with groups of coupling capacitors
   removed gave 1.9e-5 without any coupling between signal nets, and 6.6e-4
   without the 1.3 fF from p2b to ib_out in the core channel, a track that
   v1p held before. Cint's output plates now run inside the outputs, around
   cmfb, the outputs rather than the plates run beside dip and vbe_l in the
   switch leaf, and vcm_out and the enables keep off vin.

   The figures below were run on 2026-12-25 with `make layout`, `signoff run
   signoff/int1_core.toml`, `signoff sim -j 2 --out build/signoff/flipA
   signoff/giatherm.toml int1_loop int2_loop int1_settle ota_ac
   charge_balance --corner typical,slow_cold,fast_hot` and `signoff sim --out
   build/signoff/flipC signoff/giatherm.toml channel --corner typical`, and
   the channel at slow_cold and fast_hot and the startup bench at typical by
   the same command. The
   figures before the change are those of the CI run of 2026-12-25. Each
   entry after the change gives typical, slow_cold and fast_hot. The drawn
   core's sign-off passed DRC, LVS, extraction, area, settling and its
   planted open Cint unit, and the project's rule script found nothing.

   ===============================  ======================  ======================
   figure                           before                  with the flip
   ===============================  ======================  ======================
   int1_core area, um2              27380                   29685
   int1_settle extracted, ns        126.23 to 131.16        142.18, 118.35, 145.19
   int1_loop differential, deg      86.117 to 88.884        86.06, 82.67, 87.00
   int1_loop common mode, deg       88.305 to 91.848        91.88, 89.93, 91.42
   int2_loop differential, deg      82.427 to 87.811        82.91, 82.07, 82.64
   ota_ac gain, dB                  73.608 to 74.546        74.13, 74.55, 73.61
   charge_balance mu_error          0.00093, 0.00047,       0.00078, 0.00071,
                                    0.00101                 0.00068
   channel reading error, C         0.139 to 3.003          0.467, 1.939, 2.397
   channel swap halves apart        0.0078 (typical)        0, 0.0078, 0
   startup, us                      14.803 to 15.202        14.803 (typical)
   ===============================  ======================  ======================

   The channel at typical counted 122 ones (61 in each half) and read
   26.533 C, at 131.17 uA. A count is about 2.5 C, so the smaller error is
   one count in one run, not a measure of the residue. In the clk rise at
   57.2 us, where swap rises, v1 went from +25.95 to -26.41 mV and v2 from
   +18.26 to -19.03 mV, both within p1. The next p2 took v1 to -81.6 mV,
   since its bit was latched before the swap and is inverted by the
   comparator's sense as soon as swq rises: the state keeps its sign in the
   loop's sense, but that one bit does not. The largest v1 was 95.5 mV
   before the swap and 98.4 mV after it. With Cint2 not flipped, the same
   run gave the same count, and v2 reached 86.3 mV after the swap against
   45.7 mV with the flip. At slow_cold and fast_hot the flip and the one
   inverted bit looked the same (v1 from -31.8 to +31.5 mV, then +102.9 mV
   at slow_cold). The comparator still inverts its sense at swq,
   and a sense taken at the strobe would remove the inverted bit.

   The real-number model still negates v1 and v2 at the swap, so model_error
   still reports the residue of 8.2, and `make generated` fits a scaling of
   650.3478 and 283.3268 on the changed core against the 649.2198 and
   282.8608 of the committed one.

   A whole CI run on a fresh clone of the flipped circuit (commit 8dc621d,
   2026-12-25, 42 minutes on 8 cores beside other runs, 278.7 CPU-minutes)
   gave these figures. The drawn core's sign-off passed.

   ==================================  ==========================================
   row                                 figure
   ==================================  ==========================================
   ripple_rejection                    43.46 to 52.63 dB in 17 runs, 10 of them
                                       under 45 dB (slow_cold 43.46 to 52.63,
                                       fast_hot 44.07 to 45.49, typical 44.28
                                       to 47.27); typical sample 5 stopped with
                                       'timestep too small' at 2.8022 us
   temperature_error                   0.299 to 0.687 C in 17 runs; in
                                       slow_cold sample 4 the charge deck's
                                       operating point at -40 C failed
   residue's share of the error        0.007 to 0.076 C
   charge_balance_mu                   0.00023 to 0.000347 (met)
   model_agreement_halves              0.000135 to 0.00034 (met)
   function                            0.044 C at typical, 2.798 C at worst
   int1_loop differential              82.67 deg at worst
   ==================================  ==========================================

   The flip takes off the residue and, with its rerouted plates, most of
   the charge-ratio error of T1, but the ripple row fell by about 10 dB
   against the same bench on the unflipped core (54.05 dB at worst, 7.8), so
   the flip was taken out again and the circuit is that of 7.8. The cause
   was not found. The likely paths are the output TGs' PMOS wells on
   vcm_out, which is vdd/2 through 123 kohm and 2 pF and so follows the
   ripple, with junctions to v1p, v1n and the Cint plates, and the Cint
   plate nets that now run through the switch leaf. The ripple bench was
   not run on the flipped core before the CI run.

9. Run time
===========

9.1 Time points of the whole-channel runs
   The channel bench took 26.8 minutes of CPU time at typical with gear, a
   0.2 ns grid over the 14 ns after each rising clk edge and the front end's
   mirror units as separate instances (`signoff sim signoff/giatherm.toml
   channel --corner typical --samples 0`, 2026-12-25, beside six other
   runs). Device evaluation takes about 90 % of a run (ngspice's `rusage
   all`: 267 of 299 s of transient time in the load), so the cost follows
   the Newton iterations, and those follow the time points.

   The record of a trap run with the same grid holds 421 time points a
   cycle. 330 of them fall in the 14 ns of the grid, about 24 a nanosecond,
   57 in the 20 ns after the clk falling edge and about 30 in the rest of
   the cycle, where the 20 ns maximum step holds. ngspice starts the step
   after each breakpoint at a tenth of the interval to the next one and
   lets it double from there, so a 0.2 ns grid takes about five steps an
   interval, whatever the circuit does. The grid, not the switching,
   set most of the cost.

   The front end's 80 mirror units are now three instances with m (the
   kit's mismatch scales with 1/sqrt(m w l), so each instance carries the
   mismatch of its group), which leaves about 520 MOS instances in a
   whole-channel run. Runs of the channel deck by ngspice on one thread, at
   typical unless named, 2026-12-25, beside four to seven other runs:

   =============================================  ======================================
   method and grid after each clk edge            result
   =============================================  ======================================
   gear, 0.2 ns over 14 ns after rising           stopped at 12.2004 us, 0.4 ns after a
                                                  clk falling edge ('timestep too
                                                  small', npn named)
   gear, 0.2 ns after rising (14 ns) and          finished, 27.3 min, 683 points a cycle
   falling (10 ns)
   trap, 0.2 ns over 14 ns after rising           finished, 18.5 min, 421 points a cycle
   trap, 1 ns over 14 ns after rising             stopped at 60.40022 us, 0.22 ns after a
                                                  clk rising edge
   trap, 0.5 ns over 14 ns after rising           finished at typical, slow_cold and
                                                  fast_hot, 13.9 to 14.1 min, 252 points
   trap, 0.5 ns over 10 ns after rising           finished, 13.0 min
   trap, 0.2 ns over 2 ns after both edges,       finished at typical, slow_cold and
   0.5 ns to 14 ns after rising                   fast_hot, 14.3 to 15.0 min, 308 points
   =============================================  ======================================

   Every finished run at a corner gave the same bitstream (typical: mean
   0.480469, 29.65 C; slow_cold: 0.378906, -36.19 C; fast_hot: 0.566406,
   85.37 C, on the core as drawn before section 5.10's change). The two
   stops fell within half a
   nanosecond of a clk edge, where the phase generator's first gates switch,
   and not only in the comparator's regeneration. The benches now use trap
   with the last grid: 0.2 ns over the first 2 ns after every clk edge and
   0.5 ns over the rest of the 14 ns after each rising edge
   (benches/clock.inc). A whole-channel run takes about 14.5 CPU-minutes,
   against 27 before. On the core with section 5.10's change the channel
   bench with this grid finished at the three corners (`signoff sim -j 3
   signoff/giatherm.toml channel --corner typical,slow_cold,fast_hot
   --samples 0`, 2026-12-25): mean 0.476563 (26.77 C) at typical, 0.371094
   (-42.42 C) at slow_cold and 0.566406 (85.72 C) at fast_hot.

9.2 Tolerance levers on the whole channel
   Each lever below was run once on the channel deck at typical, as signoff
   sim writes it, with one change, by ngspice on one thread beside six to
   eight other runs (2026-12-25). The trap run with the clock's grid is the
   bench as it stands.

   ================================================  ==========================================
   method, grid and option                           result
   ================================================  ==========================================
   trap 1e-3, clock grid, abstol 1e-10               finished, 83296 points, 336696 iterations,
                                                     975 s; the same bitstream as the bench
   trap 1e-3, no grid, abstol 1e-10                  stopped at 107.207 us after 865 s
                                                     (37447 points, 516850 iterations)
   gear 1e-3, no grid, abstol 1e-10                  stopped at 16.0065 us
   the same with itl4 = 50                           the same iterations and stop: ngspice
                                                     raises any limit under 100 to 100
   the same with chgtol 1e-13, or trtol 10           stopped at 10.0067 us, or stopped
   gear 1e-2, clock grid                             stopped at 52.402 us (2.55 s a cycle
                                                     against 3.6)
   gear 3e-3, clock grid                             finished, 79990 points, 330360
                                                     iterations, 945 s
   ================================================  ==========================================

   Every stop was 6.5 to 8 ns after a clk rising edge, as p1 rises, with the
   step cut to 2.5e-20 s by Newton failures (1111 to 1248 iterations at the
   last time point) and npn xfe.xqa1 named. Without the grid each time point
   takes more iterations, so the run costs about the same as with it; with
   the grid the points set the cost, whatever the method or tolerance. No
   tolerance lever was found for the whole-channel runs, which stay at about
   15 CPU-minutes each.

9.3 Where the CI's time goes
   The CI run of 2026-12-25 on a fresh clone of commit 388dda9 used 257.0
   CPU-minutes in 39 minutes on 8 cores. The table sums ngspice's own
   counts from the run logs of that run (elapsed time of each ngspice run,
   and for the model's commands the CPU time that they print for their
   simulations), bench by bench over every corner and sample.

   ====================  ====  ===========  =====================
   bench                 runs  CPU minutes  Newton iterations
   ====================  ====  ===========  =====================
   ripple                18    73.4         1.43 million
   channel_model         3     51.7         (not counted)
   channel               3     51.1         1.05 million
   model_error           18    30.7         (not counted)
   comparator_decision   3     10.5         1.17 million
   startup               3     9.8          0.19 million
   int1_settle           3     3.8          0.10 million
   phase_timing          3     1.9          0.41 million
   charge_balance        3     1.6          0.03 million
   ====================  ====  ===========  =====================

   The planted faults run comparator_decision and phase_timing again at the
   three corners (about 12 CPU-minutes), and the drawn core's sign-off,
   the extractions, `make generated` (one model run, 2.3 minutes) and the
   small AC and DC benches take the rest. comparator_decision runs at a
   20 ps maximum step over 3.7 us, about 390 thousand iterations a run, and
   is the cheapest lever left; it was not changed after this run. A copy
   of the bench with a 100 ps maximum step (`tran 100p 3700n`, signoff sim
   at the three corners, 2026-12-25) read decision times of 1.429, 6.0018
   and 0.852 ns at typical, slow_cold and fast_hot against 1.474, 6.0194 and
   0.876 ns, no wrong decision, and a bitstream setup within 0.01 ns, in 93
   to 96 thousand iterations and about 49 s a run, against about 390
   thousand and 209 s a run in the CI. The bench now runs at 100 ps. With
   the planted comparator fault applied to a copy, it read 10 wrong
   decisions at each corner (signoff sim at the three corners), as the
   fault's check needs. The CI run on a fresh clone of commit f0430d4, with
   this change, used 239.3 CPU-minutes against 257.0.
