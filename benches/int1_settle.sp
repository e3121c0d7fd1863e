giatherm int1_settle: 0.4 V differential step of the first integrator
*-------------------------------------------------------------------------------
* int1_settle.sp  first-integrator settling with int2 as its load
*-------------------------------------------------------------------------------
* The supply ramps up in 1 us from a discharged state (uic), rst holds the
* integrators for ten cycles, and cycle 10 integrates vbe_h - vbe_l = 0.4 V
* with bs = 0, which moves v1 by 2 Cs/Cint x 0.4 V = 0.4 V. That p2 is
* stretched to 1.8 us so the record ends on the true final value.
* Figures: benches/post/settle.tcl.

* KLU: the default sparse solver stops whole-channel transients with
* 'timestep too small' at clk edges.
.options klu

.include cells/int1_core.spice
.include cells/int2.spice

*--- supply, reference, common-mode references -----------------------------------
vsup   vsrc  0     pwl(0 0 1u {vdd})
rsup   vsrc  vdd   1
cdec   vdd   0     100p
iref   iref  0     pwl(0 0 1u 5u)
rref   iref  0     10meg
cref   iref  0     1p
xbias  iref ib1 ib2 vdd 0 bias
xvcm   vcm_in vcm_out vdd 0 vcm_gen

*--- input sources ----------------------------------------------------------------------
* Stiff 200 ohm sources with the front end's decoupling, so the figure is the
* integrator's own settling; the front end's recovery from a 0.4 V step would
* otherwise dominate. The levels give the 0.4 V step.
vbl    bls   0     0.45
rbl    bls   vbe_l 200
cbl    vbe_l 0     6p
vbh    bhs   0     0.85
rbh    bhs   vbe_h 200
cbh    vbe_h 0     48p

*--- clock, reset, bitstream ---------------------------------------------------------
vclk   clks  0     pwl(0n 0 1n {vdd} 200n {vdd} 201n 0 400n 0 401n {vdd} 600n {vdd} 601n 0 800n 0
+      801n {vdd} 1000n {vdd} 1001n 0 1200n 0 1201n {vdd} 1400n {vdd} 1401n 0 1600n
+      0 1601n {vdd} 1800n {vdd} 1801n 0 2000n 0 2001n {vdd} 2200n {vdd} 2201n 0
+      2400n 0 2401n {vdd} 2600n {vdd} 2601n 0 2800n 0 2801n {vdd} 3000n {vdd}
+      3001n 0 3200n 0 3201n {vdd} 3400n {vdd} 3401n 0 3600n 0 3601n {vdd} 3800n
+      {vdd} 3801n 0 4000n 0 4001n {vdd} 4200n {vdd} 4201n 0)
rclk   clks  clk   100
vrst   rsts  0     pwl(0 {vdd} 4000n {vdd} 4001n 0)
rrst   rsts  rst   1k
rbs    0     bs    1k
vbsb   bsbs  0     {vdd}
rbsb   bsbs  bs_b  1k
rswap  0     swap  1k
cswq   swq   0     50f
cswqb  swqb  0     50f

*--- device under test and its load ---------------------------------------------------
xpg    clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 phase_gen
xi1    vbe_l vbe_h v1p v1n p1 p1b p1d p1db p2 p2b p2d p2db bs bs_b swap swq swqb
+      rst vcm_in vcm_out ib1 vdd 0 int1_core
xi2    v1p v1n v2p v2n cmpp cmpn p1 p1b p1d p1db p2 p2b p2d p2db rst vcm_in
+      vcm_out ib2 vdd 0 int2
cstb   strobe 0    50f

.control
save v(p2) v(v1p) v(v1n)
tran 2n 6u uic
* time points, Newton iterations and CPU time in the log
rusage all
let p2  = v(p2)
let v1d = v(v1p) - v(v1n)
set wr_singlescale
set wr_vecnames
wrdata settle.dat p2 v1d
.endc
.end
