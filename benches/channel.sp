giatherm channel: power-up, reset, then 256 counted cycles with swap at the half
*-------------------------------------------------------------------------------
* channel.sp  whole modulator on transistors at the corner's own temperature
*-------------------------------------------------------------------------------
* The supply ramps up in 1 us from a discharged state (uic: the switched-
* capacitor nodes have no DC operating point). rst holds the integrators
* while the front end settles and is released 10 ns before a clk falling
* edge, so the first strobe after reset follows an integration; a strobe on a
* reset, exactly balanced input is a metastable case the simulator cannot
* resolve. Counting starts with that p2. swap rises on the rising clk edge
* before counted cycle 128.
* Figures come from benches/post/channel.tcl, which reads channel.dat.

* Trap, reltol 1e-3 and KLU. With the clock's time-step grid trap finishes
* at every corner in about half the time points of gear (doc/failures.rst
* 9.1); without the grid it stops with 'timestep too small'.
.options method=trap reltol=1e-3 klu

.include cells/int1_core.spice
.include cells/int2.spice
.include cells/giatherm.spice

*--- supply and reference --------------------------------------------------------
* The supply is a plain source at the macro's pins. With 1 ohm and 100 pF in
* front of it these transients stopped with 'timestep too small' at the npn
* pair; the supply-impedance case belongs to the ripple bench.
vsup   vdd   0     pwl(0 0 1u {vdd})
iref   iref  0     pwl(0 0 1u 5u)
rref   iref  0     10meg
cref   iref  0     1p

*--- clock, reset, swap ------------------------------------------------------------
* The clock and the time-step grid (benches/clock.inc): a PWL clock that keeps
* every edge's breakpoints, and breakpoints over the 2 ns after each clk edge
* and the 14 ns after each rising one, so that no step crosses the phase
* generator's edges or the comparator's regeneration and reset whole
* (doc/failures.rst 4.5 and 9.1).
.include benches/clock.inc
rclk   clks  clk   100
vrst   rsts  0     pwl(0 {vdd} 6190n {vdd} 6191n 0)
rrst   rsts  rst   1k
vswap  swaps 0     pwl(0 0 57200n 0 57201n {vdd})
rswap  swaps swap  1k

*--- trim code 16 ----------------------------------------------------------------
vtrh   trh   0     {vdd}
rt4    trh   t4    1k
rt3    0     t3    1k
rt2    0     t2    1k
rt1    0     t1    1k
rt0    0     t0    1k

*--- device under test and the counter's input load -----------------------------
xdut   vdd 0 iref clk rst swap t4 t3 t2 t1 t0 bs bs_b giatherm
cbs    bs    0     20f
cbsb   bs_b  0     20f

.control
save v(clk) v(rst) v(swap) v(bs) i(vsup) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p)
+ v(xdut.v2n) v(xdut.xi1.sump) v(xdut.xi1.sumn)
tran 20n 108.4u uic
* time points, Newton iterations and CPU time in the log
rusage all
let clk   = v(clk)
let rst   = v(rst)
let swap  = v(swap)
let bs    = v(bs)
let idd   = -i(vsup)
let v1d   = v(xdut.v1p) - v(xdut.v1n)
let v2d   = v(xdut.v2p) - v(xdut.v2n)
let sumcm = (v(xdut.xi1.sump) + v(xdut.xi1.sumn)) / 2
set wr_singlescale
set wr_vecnames
wrdata channel.dat clk rst swap bs idd v1d v2d sumcm
.endc
.end
