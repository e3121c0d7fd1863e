comparator_decision  giatherm comparator decision at 1 mV
*-------------------------------------------------------------------------------
* comparator_decision.sp  comparator strobed by phase_gen, 1 mV input
*-------------------------------------------------------------------------------

*--- supplies and digital inputs ------------------------------------------------
* Cycle k starts with clk rising at 100 ns + k*400 ns.
Vdd      vdd_blk  0        {vdd}
Vclk     clk_src  0        pulse(0 {vdd} 100n 1n 1n 199n 400n)
Rclk     clk_src  clk      100
* rst clears the latch in cycle 0 and again from the p2 of cycle 7 on
Vrst     rst_src  0        pwl(0 {vdd} 150n {vdd} 151n 0 3110n 0 3111n {vdd})
Rrst     rst_src  rst      100
* swap rises in the p1 of cycle 4, after that cycle's decision
Vswap    swap_src 0        pwl(0 0 1730n 0 1731n {vdd})
Rswap    swap_src swap     100

*--- phase generator with its switch loads -------------------------------------
Xpg      clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd_blk 0 phase_gen
Cp1      p1       0        0.6p
Cp2      p2       0        0.6p
Cp1b     p1b      0        0.3p
Cp2b     p2b      0        0.3p
Cp1d     p1d      0        0.4p
Cp1db    p1db     0        0.4p
Cp2d     p2d      0        0.4p
Cp2db    p2db     0        0.4p
Cstrobe  strobe   0        50f

*--- adder source --------------------------------------------------------------
* The adder nodes are reset to vdd/2 in p1 and float from p1 falling on. Each
* p2 adds +1 mV (odd cycles) or -1 mV (even cycles) through 150 fF a side.
Vcm      vcm      0        {vdd/2}
Vodd_p   drv_a_p  vcm      pulse(0  0.5m 320n 1n 1n 279n 800n)
Veven_p  drv_p    drv_a_p  pulse(0 -0.5m 720n 1n 1n 279n 800n)
Vodd_n   drv_a_n  vcm      pulse(0 -0.5m 320n 1n 1n 279n 800n)
Veven_n  drv_n    drv_a_n  pulse(0  0.5m 720n 1n 1n 279n 800n)
Cadd_p   drv_p    cmpp     150f
Cadd_n   drv_n    cmpn     150f
* reset gates as in the adder
Xrst_pn  cmpp     p1       vcm      0        sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrst_pp  cmpp     p1b      vcm      vdd_blk  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrst_nn  cmpn     p1       vcm      0        sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrst_np  cmpn     p1b      vcm      vdd_blk  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

*--- device under test ---------------------------------------------------------
Xcmp     cmpp cmpn strobe rst swap bs bs_b vdd_blk 0 comparator
Cbs      bs       0        100f
Cbs_b    bs_b     0        100f

*--- starting state -------------------------------------------------------------
* clk low: p2 high, p1 low, latch precharged and cleared by rst. Without these
* guesses the operating point is found only by source stepping or not at all.
.nodeset v(xpg.a1)={vdd} v(xpg.b1)=0 v(xpg.c1)=0 v(xpg.g1)={vdd} v(xpg.h1)=0 v(xpg.f1)={vdd}
.nodeset v(xpg.a2)=0 v(xpg.b2)={vdd} v(xpg.c2)={vdd} v(xpg.g2)=0 v(xpg.h2)={vdd} v(xpg.f2)=0
.nodeset v(xcmp.xp)={vdd} v(xcmp.xn)={vdd} v(xcmp.q)=0 v(xcmp.qb)={vdd}

*--- measurement ---------------------------------------------------------------
.control
set num_threads=1

* valid starting state, latch cleared by rst
op
let high = 0.9*v(vdd_blk)
let low = 0.1*v(vdd_blk)
let op_ok = v(p2) gt high and v(p1) lt low and v(bs) lt low and v(bs_b) gt high
if op_ok eq 0
  set op_invalid
  echo "comparator_decision: operating point is not a valid state"
end

save vdd_blk strobe p2 bs bs_b i(Vdd)
* A 100 ps maximum step reads the decision within 0.05 ns of 20 ps in a
* quarter of the iterations (doc/failures.rst 9.3).
tran 100p 3700n
* time points, Newton iterations and CPU time in the log
rusage all
let half = v(vdd_blk)[0]/2

* bs is checked 5 ns before clk falls. In cycles 0 and 8 rst is high, so q is
* low and bs follows swap.
let decision_ns = 0
let bs_setup_ns = 1e3
let errors = 0
let k = 0
while k lt 9
  let t_clk = 100n + 400n*k
  let t_from = t_clk - 2n
  let t_check = t_clk + 195n
  let swap_now = k ge 4

  * expected bs, inp wins in odd cycles
  let expect = (k - 2*floor(k/2)) eq 1
  if k eq 0 or k eq 8
    let expect = 0
  end
  let expect = expect ne swap_now

  * wrong decisions
  let v_bs = -1
  let v_bs_b = -1
  meas tran v_bs   find v(bs)   at=$&t_check
  meas tran v_bs_b find v(bs_b) at=$&t_check
  if v_bs lt 0 or v_bs_b lt 0
    let errors = errors + 100
  else
    let errors = errors + ((v_bs gt half) ne expect) + ((v_bs_b gt half) eq expect)
  end

  * decision time and setup to the next p2
  if k gt 0 and k lt 8
    let t_strobe = -1
    let t_bs = -1
    let t_bs_b = -1
    let t_p2 = -1
    let t_last = -1
    let t_last_b = -1
    meas tran t_strobe when v(strobe)=$&half rise=1 td=$&t_from
    meas tran t_p2     when v(p2)=$&half     rise=1 td=$&t_check
    meas tran t_bs     when v(bs)=$&half     cross=1 td=$&t_strobe
    meas tran t_bs_b   when v(bs_b)=$&half   cross=1 td=$&t_strobe
    meas tran t_last   when v(bs)=$&half     cross=LAST from=$&t_strobe to=$&t_p2
    meas tran t_last_b when v(bs_b)=$&half   cross=LAST from=$&t_strobe to=$&t_p2
    if t_strobe lt 0 or t_bs lt 0 or t_bs_b lt 0 or t_p2 lt 0 or t_last lt 0 or t_last_b lt 0
      let decision_ns = 1e3
      let bs_setup_ns = -1e3
    else
      let decision_ns = max(decision_ns, (max(t_bs, t_bs_b) - t_strobe)*1e9)
      let bs_setup_ns = min(bs_setup_ns, (t_p2 - max(t_last, t_last_b))*1e9)
    end
  end
  let k = k + 1
end

* supply current of both blocks, cycles 1 to 6
let i_avg = 1
meas tran i_avg avg i(Vdd) from=500n to=2900n

if $?op_invalid
  echo "comparator_decision: no figures printed"
else
  let idd_ua = -i_avg*1e6
  echo "decision_ns = $&decision_ns"
  echo "errors = $&errors"
  echo "bs_setup_ns = $&bs_setup_ns"
  if i_avg lt 0
    echo "idd_ua = $&idd_ua"
  end
end
.endc

.end
