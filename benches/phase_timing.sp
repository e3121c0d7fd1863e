phase_timing  giatherm phase generator timing and supply current
*-------------------------------------------------------------------------------
* phase_timing.sp  phase_gen intervals under switch loads
*-------------------------------------------------------------------------------

*--- supplies and clock --------------------------------------------------------
Vdd      vdd_pg   0        {vdd}
Vclk     clk_src  0        pulse(0 {vdd} 100n 1n 1n 199n 400n)
Rclk     clk_src  clk      100

*--- device under test ---------------------------------------------------------
Xpg      clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd_pg 0 phase_gen

*--- switch and wire loads -----------------------------------------------------
Cp1      p1       0        0.6p
Cp2      p2       0        0.6p
Cp1b     p1b      0        0.3p
Cp2b     p2b      0        0.3p
Cp1d     p1d      0        0.4p
Cp1db    p1db     0        0.4p
Cp2d     p2d      0        0.4p
Cp2db    p2db     0        0.4p
Cstrobe  strobe   0        50f

*--- starting state -------------------------------------------------------------
* clk low: p2 high and p1 low. Without these guesses the operating point is
* found only by source stepping or not at all.
.nodeset v(xpg.a1)={vdd} v(xpg.b1)=0 v(xpg.c1)=0 v(xpg.g1)={vdd} v(xpg.h1)=0 v(xpg.f1)={vdd}
.nodeset v(xpg.a2)=0 v(xpg.b2)={vdd} v(xpg.c2)={vdd} v(xpg.g2)=0 v(xpg.h2)={vdd} v(xpg.f2)=0

*--- measurement ---------------------------------------------------------------
.control
set num_threads=1

* valid starting state
op
let high = 0.9*v(vdd_pg)
let low = 0.1*v(vdd_pg)
let op_ok = v(p2) gt high and v(p2d) gt high and v(p1) lt low and v(p1d) lt low
if op_ok eq 0
  set op_invalid
  echo "phase_timing: operating point is not a valid phase state"
end

save vdd_pg p1 p1d p2 p2d strobe i(Vdd)
tran 20p 1300n
* time points, Newton iterations and CPU time in the log
rusage all
let half = v(vdd_pg)[0]/2

* third cycle, clk falls at 700 ns and rises at 900 ns
let t_p1_fall = -1
let t_p1d_fall = -1
let t_p2_rise = -1
let t_p2d_rise = -1
let t_p2_fall = -1
let t_p2d_fall = -1
let t_p1_rise = -1
let t_strobe_rise = -1
let t_strobe_fall = -1
let i_avg = 1
meas tran t_p1_fall     when v(p1)=$&half     fall=1 td=699n
meas tran t_p1d_fall    when v(p1d)=$&half    fall=1 td=699n
meas tran t_p2_rise     when v(p2)=$&half     rise=1 td=699n
meas tran t_p2d_rise    when v(p2d)=$&half    rise=1 td=699n
meas tran t_p2_fall     when v(p2)=$&half     fall=1 td=899n
meas tran t_p2d_fall    when v(p2d)=$&half    fall=1 td=899n
meas tran t_p1_rise     when v(p1)=$&half     rise=1 td=899n
meas tran t_strobe_rise when v(strobe)=$&half rise=1 td=899n
meas tran t_strobe_fall when v(strobe)=$&half fall=1 td=899n
meas tran i_avg         avg  i(Vdd) from=500n to=1300n

let found = t_p1_fall gt 0 and t_p1d_fall gt 0 and t_p2_rise gt 0 and t_p2d_rise gt 0
let found = found and t_p2_fall gt 0 and t_p2d_fall gt 0 and t_p1_rise gt 0 and t_strobe_rise gt 0
let found = found and t_strobe_fall gt t_strobe_rise
let found = found and i_avg lt 0
if $?op_invalid
  let found = 0
end
if found eq 0
  echo "phase_timing: an edge was not found, no figures printed"
else
  let p1_adv_ns           = (t_p1d_fall - t_p1_fall)*1e9
  let p2_adv_ns           = (t_p2d_fall - t_p2_fall)*1e9
  let gap12_ns            = (t_p2_rise - t_p1d_fall)*1e9
  let gap21_ns            = (t_p1_rise - t_p2d_fall)*1e9
  let window_ns           = (t_p2_fall - t_p2d_rise)*1e9
  let strobe_after_p2_ns  = (t_strobe_rise - t_p2_fall)*1e9
  let strobe_before_p1_ns = (t_p1_rise - t_strobe_rise)*1e9
  let strobe_clear_ns     = (t_p1_rise - t_strobe_fall)*1e9
  let idd_ua              = -i_avg*1e6
  echo "p1_adv_ns = $&p1_adv_ns"
  echo "p2_adv_ns = $&p2_adv_ns"
  echo "gap12_ns = $&gap12_ns"
  echo "gap21_ns = $&gap21_ns"
  echo "window_ns = $&window_ns"
  echo "strobe_after_p2_ns = $&strobe_after_p2_ns"
  echo "strobe_before_p1_ns = $&strobe_before_p1_ns"
  echo "strobe_clear_ns = $&strobe_clear_ns"
  echo "idd_ua = $&idd_ua"
end
.endc

.end
