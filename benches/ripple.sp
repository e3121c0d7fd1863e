giatherm ripple: 50 mV, 1 MHz square supply ripple through 10 ohm
*-------------------------------------------------------------------------------
* ripple.sp  input-referred per-sample integrator error under supply ripple
*-------------------------------------------------------------------------------
* One transient: power-up from a discharged state (uic), reset, a fixed
* bitstream from cycle 5, a clean reference from 3.2 us, then six 2 us
* segments of ripple whose edges land x ns before the clk falling edge (so
* about x + 1.5 ns before p1 and p2 fall) for x = 0, 5 and 20 ns, in each
* direction. Stimulus: benches/ripple_stimulus.inc, written by
* scripts/gen_ripple.tcl. Figures: benches/post/ripple.tcl.

* KLU: the default sparse solver stops whole-channel transients with
* 'timestep too small' at clk edges.
.options klu

.include cells/int1_core.spice
.include cells/int2.spice

*--- supply through 10 ohm with the ripple in series --------------------------------
vsup   vsrc  0     pwl(0 0 1u {vdd})
rsup   vrs   vdd   10
iref   iref  0     pwl(0 0 1u 5u)
rref   iref  0     10meg
cref   iref  0     1p

*--- clock, reset, fixed bitstream ---------------------------------------------------
* The clock and the time-step grid (benches/clock.inc): a PWL clock that keeps
* every edge's breakpoints, and a breakpoint every 0.2 ns over the 14 ns after
* each rising clk edge, so that no step crosses the comparator's regeneration
* or reset whole (doc/failures.rst 4.5).
.include benches/clock.inc
rclk   clks  clk   100
vrst   rsts  0     pwl(0 {vdd} 2000n {vdd} 2001n 0)
rrst   rsts  rst   1k
.include benches/ripple_stimulus.inc
rbs    bss   bs    1k
rbsb   bsbs  bs_b  1k
rswap  0     swap  1k

*--- front end, references, integrators ---------------------------------------------------
xbias  iref ib1 ib2 vdd 0 bias
xfe    iref t4 t3 t2 t1 t0 swq swqb vbe_l vbe_h vdd 0 front_end
xvcm   vcm_in vcm_out vdd 0 vcm_gen
xpg    clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 phase_gen
xi1    vbe_l vbe_h v1p v1n p1 p1b p1d p1db p2 p2b p2d p2db bs bs_b swap swq swqb
+      rst vcm_in vcm_out ib1 vdd 0 int1_core
xi2    v1p v1n v2p v2n cmpp cmpn p1 p1b p1d p1db p2 p2b p2d p2db rst vcm_in
+      vcm_out ib2 vdd 0 int2
cstb   strobe 0    50f
* trim code 16
vtrh   trh   0     {vdd}
rt4    trh   t4    1k
rt3    0     t3    1k
rt2    0     t2    1k
rt1    0     t1    1k
rt0    0     t0    1k

.control
save v(clk) v(bs) v(v1p) v(v1n) v(vrs) v(vsrc)
tran 20n 14.6u uic
let clk    = v(clk)
let bs     = v(bs)
let v1d    = v(v1p) - v(v1n)
let ripple = v(vrs) - v(vsrc)
set wr_singlescale
set wr_vecnames
wrdata ripple.dat clk bs v1d ripple
.endc
.end
