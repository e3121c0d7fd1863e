giatherm ripple: 50 mV, 1 MHz square supply ripple through 10 ohm at every phase
*-------------------------------------------------------------------------------
* ripple.sp  input-referred per-sample integrator error under supply ripple
*-------------------------------------------------------------------------------
* One transient: power-up from a discharged state (uic), clk held high until
* its first fall at 1.4 us, reset until 2 us, a clean reference in the 2 us
* before the ripple starts at 8.2 us, then five 2 us segments of a continuous
* 1 MHz square wave whose edges land 0, 20, 40, 60 and 80 ns before a clk
* falling edge, which between them put an edge at every 20 ns of the clock
* cycle. Stimulus: benches/ripple_stimulus.inc, written by
* scripts/gen_ripple.tcl. Figures: benches/post/ripple.tcl.
*
* Cost (doc/failures.rst 7.5): the bench has no comparator, so its clock has
* no time-step grid after the rising edge, only a short one after each
* falling edge and one through the supply ramp, and it runs gear at reltol
* 1e-3 as the channel bench does (this line comes after the configuration's
* reltol 1e-4 and wins). KLU: the default sparse solver stops whole-channel
* transients with 'timestep too small' at clk edges.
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
.include benches/ripple_stimulus.inc
rclk   clks  clk   100
vrst   rsts  0     pwl(0 {vdd} 2000n {vdd} 2001n 0)
rrst   rsts  rst   1k
rswap  0     swap  1k

*--- bitstream -----------------------------------------------------------------------
* An ideal first-order loop in place of the comparator keeps v1 within one
* step of zero at every corner, where a fixed pattern whose density is not
* the corner's own walks v1 off by up to 14 mV a cycle and the clean
* increments with it (doc/failures.rst 7.5). 2 to 4 ns after each clk rise,
* when the integrating phase has ended, v1d is held, and bs = 1 (the VBE
* branch, a negative step) follows for the next p2 when v1d > 0. Two ideal
* switches with 0.1 mV of hysteresis make bs and bs_b, so both are always at a
* rail; bs starts at 0. A tanh of the held v1d left bs halfway while reset held
* v1d at zero, and runs then stopped with 'timestep too small' at p2 rising.
ev1d   v1dn  0     v1p   v1n   1
vtrk   trk   0     pwl(0 0 400n 0 402n 0 402.1n 1 404n 1 404.1n 0 800n 0) r=400n
strk   v1dn  hold  trk   0     swtrk
.model swtrk sw vt=0.5 ron=100 roff=1e15
chold  hold  0     10f
vbsh   bsh   0     {vdd}
sbs    bss   bsh   hold  0     swbit OFF
sbsb   bsbs  bsh   0     hold  swbit ON
.model swbit sw vt=0 vh=0.1m ron=10 roff=1e12
rbs0   bss   0     1meg
rbsb0  bsbs  0     1meg
rbs    bss   bs    1k
rbsb   bsbs  bs_b  1k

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
* the end that benches/ripple_stimulus.inc states
tran 20n 18.2u uic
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
