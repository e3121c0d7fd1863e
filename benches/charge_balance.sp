giatherm charge_balance: first-integrator steps under a fixed bitstream, both swap states
*-------------------------------------------------------------------------------
* charge_balance.sp  charge ratio of the first integrator against its front end
*-------------------------------------------------------------------------------
* The comparator is left out: bs comes from the bench. Figures come from
* benches/post/charge_balance.tcl, which reads charge_balance.dat.

* reltol 1e-2 alone read each swap half up to 1e-3 from reltol 1e-4, because
* its error is made in the steps across the clk edges. With breakpoints every
* 0.2 ns over the 2 ns after each edge (vgrid) and a 5 ns maximum step, both
* halves and their mean read within 6e-6 of reltol 1e-4 at typical, in fewer
* iterations than without the grid (doc/failures.rst 8.6).
.options method=gear reltol=1e-2 klu

.include cells/int1_core.spice
.include cells/int2.spice

*--- settings --------------------------------------------------------------------
* code is the trim code, swap the swap state of the first half; a later
* .param line overrides either.
.param code = 16
.param swap = 0

*--- supply and reference --------------------------------------------------------
vsup   vdd   0     {vdd}
iref   iref  0     5u
rref   iref  0     10meg
cref   iref  0     1p

*--- clock, reset, swap ------------------------------------------------------------
* clk starts high, falls at 300 ns and every 400 ns. rst is released 10 ns
* before the first falling edge, swap changes on the rising edge before step 7.
vclk   clks  0     pwl(0 {vdd} 300n {vdd} 301n 0 500n 0 501n {vdd} 700n {vdd} 701n 0 900n 0) r=500n
vgrid  grid  0     pwl(0 0 300n 0 300.2n 0 300.4n 0 300.6n 0 300.8n 0 301n 0 301.2n 0
+                  301.4n 0 301.6n 0 301.8n 0 302n 0 500n 0 500.2n 0 500.4n 0 500.6n 0
+                  500.8n 0 501n 0 501.2n 0 501.4n 0 501.6n 0 501.8n 0 502n 0 700n 0
+                  700.2n 0 700.4n 0 700.6n 0 700.8n 0 701n 0 701.2n 0 701.4n 0
+                  701.6n 0 701.8n 0 702n 0 900n 0) r=500n
rgrid  grid  0     1k
rclk   clks  clk   100
vrst   rsts  0     pwl(0 {vdd} 290n {vdd} 291n 0)
rrst   rsts  rst   1k
vswap  swaps 0     pwl(0 {swap*vdd} 2900n {swap*vdd} 2901n {vdd-swap*vdd})
rswap  swaps swap  1k

*--- trim code -------------------------------------------------------------------
vt4    t4s   0     {vdd*(floor(code/16) - 2*floor(code/32))}
vt3    t3s   0     {vdd*(floor(code/8) - 2*floor(code/16))}
vt2    t2s   0     {vdd*(floor(code/4) - 2*floor(code/8))}
vt1    t1s   0     {vdd*(floor(code/2) - 2*floor(code/4))}
vt0    t0s   0     {vdd*(code - 2*floor(code/2))}
rt4    t4s   t4    1k
rt3    t3s   t3    1k
rt2    t2s   t2    1k
rt1    t1s   t1    1k
rt0    t0s   t0    1k

*--- fixed bitstream --------------------------------------------------------------
* The bit of each integrating phase is set 5 ns after the clk rise before it,
* where the comparator would set it: 1 0 1 1 0 0 1, then 1 0 1 1 0 0.
vbit   bits  0     pwl(0 {vdd} 505n {vdd} 506n 0 905n 0 906n {vdd} 1705n {vdd}
+                  1706n 0 2505n 0 2506n {vdd} 3305n {vdd} 3306n 0 3705n 0
+                  3706n {vdd} 4505n {vdd} 4506n 0)
rbit   bits  bitn  1k
xbn    bs_b  bitn  0     0     sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp    bs_b  bitn  vdd   vdd   sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcn    bs    bs_b  0     0     sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp    bs    bs_b  vdd   vdd   sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cbs    bs    0     20f
cbsb   bs_b  0     20f

*--- blocks --------------------------------------------------------------------------
xbias  iref ibias1 ibias2 vdd 0 bias
xfe    iref t4 t3 t2 t1 t0 swq swqb vbe_l vbe_h vdd 0 front_end
xvcm   vcm_in vcm_out vdd 0 vcm_gen
xpg    clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 phase_gen
xi1    vbe_l vbe_h v1p v1n p1 p1b p1d p1db p2 p2b p2d p2db bs bs_b swap swq swqb
+      rst vcm_in vcm_out ibias1 vdd 0 int1_core
xi2    v1p v1n v2p v2n cmpp cmpn p1 p1b p1d p1db p2 p2b p2d p2db rst vcm_in
+      vcm_out ibias2 vdd 0 int2

*--- comparator inputs ----------------------------------------------------------------
* gate loads of the comparator that is left out
ccmpp  cmpp  0     3f
ccmpn  cmpn  0     3f
cstb   strobe 0    5f
cswq   swq   0     2f

*--- starting state ---------------------------------------------------------------
* The operating point is taken with clk high (p1) and rst asserted. Each
* CMFB node then floats between capacitors and gates, so a current aid holds
* it, in the operating point only, where the refresh capacitors would leave
* it: cmfb - Voc = vbias_cm - vcm_out. The aids carry no current once the
* transient starts.
.nodeset v(xpg.a2)={vdd} v(xpg.b2)=0 v(xpg.c2)=0 v(xpg.g2)={vdd} v(xpg.h2)=0 v(xpg.f2)={vdd}
.nodeset v(xpg.a1)=0 v(xpg.b1)={vdd} v(xpg.c1)={vdd} v(xpg.g1)=0 v(xpg.h1)={vdd} v(xpg.f1)=0
baid1  0     xi1.cmfb  i = {time > 0 ? 0 : 1e-6 * ((v(v1p) + v(v1n)) / 2 + v(xi1.vbias_cm) - v(vcm_out) - v(xi1.cmfb))}
baid2  0     xi2.cmfb  i = {time > 0 ? 0 : 1e-6 * ((v(v2p) + v(v2n)) / 2 + v(xi2.vbias_cm) - v(vcm_out) - v(xi2.cmfb))}

.control
save v(vdd) v(clk) v(bs) v(swq) v(v1p) v(v1n) v(vbe_l) v(vbe_h)
tran 5n 5.51u
rusage all

*--- one row a clk falling edge -------------------------------------------------
let v1d   = v(v1p) - v(v1n)
let half  = v(vdd)[0] / 2
let first = v(swq)[0] gt half
let count = 14
let edge  = vector(count)
let s     = vector(count)
let b     = vector(count)
let q     = vector(count)
let l     = vector(count)
let h     = vector(count)
let k     = 0
while k < count
  let at = 300.5e-9 + 400e-9 * k
  meas tran m_v1d find v1d      at=$&at
  meas tran m_bs  find v(bs)    at=$&at
  meas tran m_swq find v(swq)   at=$&at
  meas tran m_l   find v(vbe_l) at=$&at
  meas tran m_h   find v(vbe_h) at=$&at
  let edge[k] = at
  let s[k]    = m_v1d
  let b[k]    = m_bs gt half
  let q[k]    = m_swq gt half
  let l[k]    = m_l
  let h[k]    = m_h
  let k       = k + 1
end

*--- DC front end in both swap states ------------------------------------------
* The transient starts from the first state's operating point; the other
* state's comes from a second operating point with swap changed.
let dc_first_l = v(vbe_l)[0]
let dc_first_h = v(vbe_h)[0]
set cycleplot = $curplot
if first
  alterparam swap = 0
else
  alterparam swap = 1
end
reset
op
let dc_other_l = v(vbe_l)
let dc_other_h = v(vbe_h)
set opplot = $curplot
setplot $cycleplot
let dc_l = q * 0
let dc_h = q * 0
let k = 0
while k < count
  if q[k] eq first
    let dc_l[k] = dc_first_l
    let dc_h[k] = dc_first_h
  else
    let dc_l[k] = {$opplot}.dc_other_l
    let dc_h[k] = {$opplot}.dc_other_h
  end
  let k = k + 1
end

setplot new
let time  = {$cycleplot}.edge
let cycle = {$cycleplot}.s * 0
let swap  = {$cycleplot}.q
let bit   = {$cycleplot}.b
let v1d   = {$cycleplot}.s
let vbe_l = {$cycleplot}.l
let vbe_h = {$cycleplot}.h
let dc_l  = {$cycleplot}.dc_l
let dc_h  = {$cycleplot}.dc_h
let k = 0
while k < length(cycle)
  let cycle[k] = k
  let k = k + 1
end
setscale time
set wr_singlescale
set wr_vecnames
wrdata charge_balance.dat cycle swap bit v1d vbe_l vbe_h dc_l dc_h
.endc
.end
