giatherm ripple: 50 mV, 1 MHz square supply ripple through 10 ohm at every phase
*-------------------------------------------------------------------------------
* ripple.sp  input-referred per-sample integrator error under supply ripple
*-------------------------------------------------------------------------------
* One transient: power-up from a discharged state (uic), clk held high until
* its first fall at 1.4 us, reset until 10 ns before the clk fall at 2.2 us, a
* clean reference in the 2 us before the ripple starts at 8.2 us, then five
* 2 us segments of a continuous 1 MHz square wave whose edges land 0, 20, 40,
* 60 and 80 ns before a clk falling edge, which between them put an edge at
* every 20 ns of the clock cycle, and four segments that put a supply fall and
* a supply rise 3 ns and 5 ns before a clk rise, where p2 falls. Stimulus:
* benches/ripple_stimulus.inc, written by scripts/gen_ripple.tcl. Figures:
* benches/post/ripple.tcl.
*
* Gear at reltol 1e-3 with KLU; this line comes after the configuration's
* reltol 1e-4 and wins. Trap, and gear at reltol 2e-3, stopped with 'timestep
* too small' within a few ns of a clk edge (doc/failures.rst 7.8).
.options method=gear reltol=1e-3 klu

.include cells/int1_core.spice
.include cells/int2.spice

*--- supply through 10 ohm with the ripple in series --------------------------------
* The reference current comes from an ideal sink behind the worst capacitance
* of an on-die reference line, 2 pF (doc/failures.rst 7.6).
vsup   vsrc  0     pwl(0 0 1u {vdd})
rsup   vrs   vdd   10
iref   iref  0     pwl(0 0 1u 5u)
rref   iref  0     10meg
cref   iref  0     2p

*--- clock, reset, ripple ----------------------------------------------------------
* rst falls 10 ns before a clk fall, so the first strobe follows an
* integration and never sees the balanced inputs of reset (doc/failures.rst 4.2).
.include benches/ripple_stimulus.inc
rclk   clks  clk   100
vrst   rsts  0     pwl(0 {vdd} 2190n {vdd} 2191n 0)
rrst   rsts  rst   1k
rswap  0     swap  1k

*--- modulator as in cells/giatherm.spice -------------------------------------------
xbias  iref ib1 ib2 vdd 0 bias
xfe    iref t4 t3 t2 t1 t0 swq swqb vbe_l vbe_h vdd 0 front_end
xvcm   vcm_in vcm_out vdd 0 vcm_gen
xpg    clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 phase_gen
xi1    vbe_l vbe_h v1p v1n p1 p1b p1d p1db p2 p2b p2d p2db bs bs_b swap swq swqb
+      rst vcm_in vcm_out ib1 vdd 0 int1_core
xi2    v1p v1n v2p v2n cmpp cmpn p1 p1b p1d p1db p2 p2b p2d p2db rst vcm_in
+      vcm_out ib2 vdd 0 int2
xcmp   cmpp cmpn strobe rst swq bs bs_b vdd 0 comparator

*--- counter's input load ---------------------------------------------------------
cbs    bs    0     20f
cbsb   bs_b  0     20f

*--- trim code 16 -----------------------------------------------------------------
vtrh   trh   0     {vdd}
rt4    trh   t4    1k
rt3    0     t3    1k
rt2    0     t2    1k
rt1    0     t1    1k
rt0    0     t0    1k

.control
save v(clk) v(bs) v(v1p) v(v1n) v(vrs) v(vsrc)
* the end that benches/ripple_stimulus.inc states
tran 20n 27u uic
* time points accepted and rejected, Newton iterations and CPU time in the log
rusage all
let clk    = v(clk)
let bs     = v(bs)
let v1d    = v(v1p) - v(v1n)
let ripple = v(vrs) - v(vsrc)
set wr_singlescale
set wr_vecnames
wrdata ripple.dat clk bs v1d ripple
.endc
.end
