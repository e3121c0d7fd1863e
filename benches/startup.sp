giatherm startup: 10 us supply ramp from a fully discharged state
*-------------------------------------------------------------------------------
* startup.sp  start-up of the whole modulator
*-------------------------------------------------------------------------------
* Every node starts at 0 V (uic). The reference current ramps with the supply,
* and clk and rst reach the macro through inverters on the ramping supply, as
* a clock buffer and a power-on reset would. rst is released when the ramp
* ends, 10 ns before the first clk falling edge after it (10.19 us), as in
* the channel bench. Trim code 0 gives the front end its least current.
* A second analysis takes the DC operating point of an unloaded front end
* and vcm_gen (dcref = 1), since the whole macro has none. Figures:
* benches/post/startup.tcl, from startup.dat and startup_dc.dat.

* Trap, reltol 1e-3 and KLU, with the clock's time-step grid, as in the
* channel bench (doc/failures.rst 9.1).
.options method=trap reltol=1e-3 klu

.include cells/int1_core.spice
.include cells/int2.spice
.include cells/giatherm.spice

.param dcref = 0
.if (dcref == 1)

*--- DC reference ------------------------------------------------------------------
vsup   vdd   0     {vdd}
iref   iref  0     5u
rref   iref  0     10meg
xbias  iref  ibias1 ibias2 vdd 0 bias
xfe    iref  0 0 0 0 0 0 vdd vbe_l vbe_h vdd 0 front_end
xvcm   vcm_in vcm_out vdd 0 vcm_gen

.else

*--- ramping supply and reference ---------------------------------------------------
* The supply is a plain source at the macro's pins. With 1 ohm and 100 pF in
* front of it these transients stopped with 'timestep too small' at the npn
* pair; the supply-impedance case belongs to the ripple bench.
vsup   vdd   0     pwl(0 0 10u {vdd})
iref   iref  0     pwl(0 0 10u 5u)
rref   iref  0     10meg
cref   iref  0     1p

*--- clock and reset buffers on the macro's supply -----------------------------------
* The clock and the time-step grid (benches/clock.inc): a PWL clock that keeps
* every edge's breakpoints, and breakpoints over the 2 ns after each clk edge
* and the 14 ns after each rising one, so that no step crosses the phase
* generator's edges or the comparator's regeneration and reset whole
* (doc/failures.rst 4.5 and 9.1).
.include benches/clock.inc
rclk   clks  clkb  100
xc1n   clki  clkb  0     0     sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc1p   clki  clkb  vdd   vdd   sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2n   clk   clki  0     0     sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2p   clk   clki  vdd   vdd   sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vrst   rsts  0     pwl(0 0 10.19u 0 10.191u {vdd})
rrst   rsts  rstb  1k
xr1n   rst   rstb  0     0     sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr1p   rst   rstb  vdd   vdd   sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
rswap  0     swap  1k

*--- trim code 0 ---------------------------------------------------------------------
rt4    0     t4    1k
rt3    0     t3    1k
rt2    0     t2    1k
rt1    0     t1    1k
rt0    0     t0    1k

xdut   vdd 0 iref clk rst swap t4 t3 t2 t1 t0 bs bs_b giatherm
cbs    bs    0     20f
cbsb   bs_b  0     20f
.endif

.control
save v(clk) v(bs) v(rst) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.xi1.sump)
+ v(xdut.xi1.sumn) v(xdut.vbe_l) v(xdut.vbe_h)
tran 5n 20.4u uic
rusage all
let clk   = v(clk)
let bs    = v(bs)
let rst   = v(rst)
let v1cm  = (v(xdut.v1p) + v(xdut.v1n)) / 2
let v2cm  = (v(xdut.v2p) + v(xdut.v2n)) / 2
let sumcm = (v(xdut.xi1.sump) + v(xdut.xi1.sumn)) / 2
let vbe_l = v(xdut.vbe_l)
let vbe_h = v(xdut.vbe_h)
set wr_singlescale
set wr_vecnames
wrdata startup.dat clk bs rst v1cm v2cm sumcm vbe_l vbe_h

*--- DC reference ------------------------------------------------------------------
alterparam dcref = 1
reset
op
let dc_l  = v(vbe_l)
let dc_h  = v(vbe_h)
let dc_cm = v(vcm_out)
set dcplot = $curplot
setplot new
let time    = vector(2)
let vbe_l   = time * 0 + {$dcplot}.dc_l
let vbe_h   = time * 0 + {$dcplot}.dc_h
let vcm_out = time * 0 + {$dcplot}.dc_cm
setscale time
wrdata startup_dc.dat vbe_l vbe_h vcm_out
.endc
.end
