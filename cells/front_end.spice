*-------------------------------------------------------------------------------
* front_end.spice  trimmed 1:8 npn13G2 pair with swap
*-------------------------------------------------------------------------------
.subckt front_end iref_fe trim4 trim3 trim2 trim1 trim0 swap swap_b vbe_l vbe_h
+ vdd vss

*--- trim chain -----------------------------------------------------------------
* Every mirror in the chain is built from self-cascode units (a 0.5u/5u bottom
* device under a 2u/0.5u top device), because plain long-channel mirrors of this
* kit gain 20 % or more between diode and output drain voltage. Diode, main and
* extra groups all run at the same density, so their ratios are unit counts.
* An extra group switches in at its top drain, so when off it carries no
* current. Chain units share no matching duty, so they use m. The units are
* small so that each chain node holds only a few pF and the chain is up within
* about 1 us of the supply.

* copy of one bias diode unit, 1 uA
xs0     gate1    iref_fe  vdd      vdd      sg13_lv_pmos w=2u     l=4u    ad=0.68p  as=0.68p  pd=4.68u   ps=4.68u

* stage 1, trim2..trim0, steps of one unit on a base of 22 units
* The 24-unit diode takes back the 9 % that the short units gain over the
* drain-voltage difference, so a mirror unit carries about 0.5 uA at code 16.
xd1     mid_d1   gate1    vss      vss      sg13_lv_nmos w=0.5u   l=5u    ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u   m=24
xd1t    gate1    gate1    mid_d1   vss      sg13_lv_nmos w=2u     l=0.5u  ad=0.68p  as=0.68p  pd=4.68u   ps=4.68u   m=24
xo1     mid_o1   gate1    vss      vss      sg13_lv_nmos w=0.5u   l=5u    ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u   m=22
xo1t    gate2    gate1    mid_o1   vss      sg13_lv_nmos w=2u     l=0.5u  ad=0.68p  as=0.68p  pd=4.68u   ps=4.68u   m=22
xe0     mid_e0   gate1    vss      vss      sg13_lv_nmos w=0.5u   l=5u    ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u   m=1
xe0t    drain_e0 gate1    mid_e0   vss      sg13_lv_nmos w=2u     l=0.5u  ad=0.68p  as=0.68p  pd=4.68u   ps=4.68u   m=1
xe1     mid_e1   gate1    vss      vss      sg13_lv_nmos w=0.5u   l=5u    ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u   m=2
xe1t    drain_e1 gate1    mid_e1   vss      sg13_lv_nmos w=2u     l=0.5u  ad=0.68p  as=0.68p  pd=4.68u   ps=4.68u   m=2
xe2     mid_e2   gate1    vss      vss      sg13_lv_nmos w=0.5u   l=5u    ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u   m=4
xe2t    drain_e2 gate1    mid_e2   vss      sg13_lv_nmos w=2u     l=0.5u  ad=0.68p  as=0.68p  pd=4.68u   ps=4.68u   m=4
xk0     gate2    trim0    drain_e0 vss      sg13_lv_nmos w=1u     l=0.13u ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xk1     gate2    trim1    drain_e1 vss      sg13_lv_nmos w=1u     l=0.13u ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xk2     gate2    trim2    drain_e2 vss      sg13_lv_nmos w=1u     l=0.13u ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u

* stage 2, trim3, ratio 26/19 (1.04^8)
xd2     mid_d2   gate2    vdd      vdd      sg13_lv_pmos w=0.5u   l=5u    ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u   m=19
xd2t    gate2    gate2    mid_d2   vdd      sg13_lv_pmos w=2u     l=0.5u  ad=0.68p  as=0.68p  pd=4.68u   ps=4.68u   m=19
xo2     mid_o2   gate2    vdd      vdd      sg13_lv_pmos w=0.5u   l=5u    ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u   m=19
xo2t    gate3    gate2    mid_o2   vdd      sg13_lv_pmos w=2u     l=0.5u  ad=0.68p  as=0.68p  pd=4.68u   ps=4.68u   m=19
xe3     mid_e3   gate2    vdd      vdd      sg13_lv_pmos w=0.5u   l=5u    ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u   m=7
xe3t    drain_e3 gate2    mid_e3   vdd      sg13_lv_pmos w=2u     l=0.5u  ad=0.68p  as=0.68p  pd=4.68u   ps=4.68u   m=7
xk3     gate3    trim3_b  drain_e3 vdd      sg13_lv_pmos w=1u     l=0.13u ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u

* stage 3, trim4, ratio 15/8 (1.04^16), at twice the current into the master
xd3     mid_d3   gate3    vss      vss      sg13_lv_nmos w=0.5u   l=5u    ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u   m=8
xd3t    gate3    gate3    mid_d3   vss      sg13_lv_nmos w=2u     l=0.5u  ad=0.68p  as=0.68p  pd=4.68u   ps=4.68u   m=8
xo3     mid_o3   gate3    vss      vss      sg13_lv_nmos w=0.5u   l=5u    ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u   m=16
xo3t    master   gate3    mid_o3   vss      sg13_lv_nmos w=2u     l=0.5u  ad=0.68p  as=0.68p  pd=4.68u   ps=4.68u   m=16
xe4     mid_e4   gate3    vss      vss      sg13_lv_nmos w=0.5u   l=5u    ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u   m=14
xe4t    drain_e4 gate3    mid_e4   vss      sg13_lv_nmos w=2u     l=0.5u  ad=0.68p  as=0.68p  pd=4.68u   ps=4.68u   m=14
xk4     master   trim4    drain_e4 vss      sg13_lv_nmos w=2u     l=0.13u ad=0.68p  as=0.68p  pd=4.68u   ps=4.68u

* trim3 inverter
xip3    trim3_b  trim3    vdd      vdd      sg13_lv_pmos w=0.6u   l=0.13u ad=0.204p as=0.204p pd=1.88u   ps=1.88u
xin3    trim3_b  trim3    vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ad=0.102p as=0.102p pd=1.28u   ps=1.28u

*--- 1:8 mirror -----------------------------------------------------------------
* Every unit is a 10u/8u bottom device at 0.5 uA (code 16) under a 7u/0.5u
* top device. The low density, long channel and self-cascode keep the 8x output
* within 1 % of its current 0.1 V above the npn at 1.08 V, -40 C, slow corner
* and code 31. Each group is one instance with m = its unit count: the kit
* divides the mismatch sigma by sqrt(m w l), so one instance carries the
* mismatch of the whole group, and each Newton iteration evaluates three
* mirror devices instead of eighty. Their wells sit on their sources and
* their width is no larger than needed, which keeps the vdd coupling into
* vbe_l and vbe_h below 0.5 %.

* master, 8 units, 3.75 uA at code 16
* Eight units give the 55 pF mirror gate a settling time constant of about
* 0.75 us, against 1.4 us with four.
xmm     mid_m    master   vdd      vdd      sg13_lv_pmos w=10u    l=8u    ad=3.4p   as=3.4p   pd=20.68u  ps=20.68u  m=8
xmmt    master   master   mid_m    mid_m    sg13_lv_pmos w=7u     l=0.5u  ad=2.38p  as=2.38p  pd=14.68u  ps=14.68u  m=8

* 1x output, 8 units
xml     mid_l    master   vdd      vdd      sg13_lv_pmos w=10u    l=8u    ad=3.4p   as=3.4p   pd=20.68u  ps=20.68u  m=8
xmlt    out_l    master   mid_l    mid_l    sg13_lv_pmos w=7u     l=0.5u  ad=2.38p  as=2.38p  pd=14.68u  ps=14.68u  m=8

* 8x output, 64 units
xmh     mid_h    master   vdd      vdd      sg13_lv_pmos w=10u    l=8u    ad=3.4p   as=3.4p   pd=20.68u  ps=20.68u  m=64
xmht    out_h    master   mid_h    mid_h    sg13_lv_pmos w=7u     l=0.5u  ad=2.38p  as=2.38p  pd=14.68u  ps=14.68u  m=64

*--- start-up kick --------------------------------------------------------------
* xkick pulls the mirror gate down while det is low, that is while a copy of one
* mirror unit (xks) carries less than the reference drawn from gate3 (xkr, xkx).
* The reference is 0.9 of a unit's final current at either trim4 state, so the
* kick ends near 90 % and det then rests within 0.1 V of vdd, which holds the
* kick device off by about 0.5 V in steady state. The kick needs no start-up of
* its own, because det is pulled low as soon as the trim chain conducts.
xks     mid_k    master   vdd      vdd      sg13_lv_pmos w=10u    l=8u    ad=3.4p   as=3.4p   pd=20.68u  ps=20.68u  $ one mirror unit
xkst    det      master   mid_k    mid_k    sg13_lv_pmos w=7u     l=0.5u  ad=2.38p  as=2.38p  pd=14.68u  ps=14.68u  $ its top device
xkr     mid_r    gate3    vss      vss      sg13_lv_nmos w=0.9u   l=5u    ad=0.306p as=0.306p pd=2.48u   ps=2.48u   $ 1.8 chain units
xkrt    det      gate3    mid_r    vss      sg13_lv_nmos w=3.6u   l=0.5u  ad=1.224p as=1.224p pd=7.88u   ps=7.88u
xkx     mid_x    gate3    vss      vss      sg13_lv_nmos w=0.8u   l=5u    ad=0.272p as=0.272p pd=2.28u   ps=2.28u   $ 1.575 units with trim4
xkxt    drain_x  gate3    mid_x    vss      sg13_lv_nmos w=3.2u   l=0.5u  ad=1.088p as=1.088p pd=7.28u   ps=7.28u
xkxs    det      trim4    drain_x  vss      sg13_lv_nmos w=1u     l=0.13u ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xkick   vss      det      master   vdd      sg13_lv_pmos w=1u     l=0.5u  ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u   $ weak, so the kick overshoots little

*--- current steering -----------------------------------------------------------
* Each switch sits in its own well tied to the mirror output, which lowers its
* resistance and keeps its well capacitance off vdd. The 40u of the 8x path
* drops 8 mV at 58 uA (code 31, 1.08 V, -40 C, slow corner).

* swap low: 1x into npn_a, 8x into npn_b
xsla    npn_a    swap     out_l    out_l    sg13_lv_pmos w=5u     l=0.13u ad=1.7p   as=1.7p   pd=10.68u  ps=10.68u
xshb1   npn_b    swap     out_h    out_h    sg13_lv_pmos w=10u    l=0.13u ad=3.4p   as=3.4p   pd=20.68u  ps=20.68u
xshb2   npn_b    swap     out_h    out_h    sg13_lv_pmos w=10u    l=0.13u ad=3.4p   as=3.4p   pd=20.68u  ps=20.68u
xshb3   npn_b    swap     out_h    out_h    sg13_lv_pmos w=10u    l=0.13u ad=3.4p   as=3.4p   pd=20.68u  ps=20.68u
xshb4   npn_b    swap     out_h    out_h    sg13_lv_pmos w=10u    l=0.13u ad=3.4p   as=3.4p   pd=20.68u  ps=20.68u

* swap high: 1x into npn_b, 8x into npn_a
xslb    npn_b    swap_b   out_l    out_l    sg13_lv_pmos w=5u     l=0.13u ad=1.7p   as=1.7p   pd=10.68u  ps=10.68u
xsha1   npn_a    swap_b   out_h    out_h    sg13_lv_pmos w=10u    l=0.13u ad=3.4p   as=3.4p   pd=20.68u  ps=20.68u
xsha2   npn_a    swap_b   out_h    out_h    sg13_lv_pmos w=10u    l=0.13u ad=3.4p   as=3.4p   pd=20.68u  ps=20.68u
xsha3   npn_a    swap_b   out_h    out_h    sg13_lv_pmos w=10u    l=0.13u ad=3.4p   as=3.4p   pd=20.68u  ps=20.68u
xsha4   npn_a    swap_b   out_h    out_h    sg13_lv_pmos w=10u    l=0.13u ad=3.4p   as=3.4p   pd=20.68u  ps=20.68u

*--- npn pair -------------------------------------------------------------------
* Four Nx=10 devices a side hold VBE of the 8x side near 0.77 V at code 31 in the
* cold slow corner, and average four independent saturation-current draws.
* Self-heating is off (selft=0). Each device dissipates about 5 uW, well under
* 0.05 K, and with it on the kit's thermal limiter returned NaN and stopped
* whole-channel transients.
xqa1    npn_a    npn_a    vss      vss      npn13G2      Nx=10 selft=0
xqa2    npn_a    npn_a    vss      vss      npn13G2      Nx=10 selft=0
xqa3    npn_a    npn_a    vss      vss      npn13G2      Nx=10 selft=0
xqa4    npn_a    npn_a    vss      vss      npn13G2      Nx=10 selft=0
xqb1    npn_b    npn_b    vss      vss      npn13G2      Nx=10 selft=0
xqb2    npn_b    npn_b    vss      vss      npn13G2      Nx=10 selft=0
xqb3    npn_b    npn_b    vss      vss      npn13G2      Nx=10 selft=0
xqb4    npn_b    npn_b    vss      vss      npn13G2      Nx=10 selft=0

*--- sense switches -------------------------------------------------------------
* These carry no DC current, so their drop stays out of vbe_l and vbe_h. The
* vbe_h switches are eight times wider, so both outputs settle alike (about
* 70 ns at 27 C) and a sampling kick shows on dVBE as common mode.

* swap low
xnal    vbe_l    swap_b   npn_a    vss      sg13_lv_nmos w=1u     l=0.13u ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xpal    vbe_l    swap     npn_a    vbe_l    sg13_lv_pmos w=2u     l=0.13u ad=0.68p  as=0.68p  pd=4.68u   ps=4.68u
xnbh    vbe_h    swap_b   npn_b    vss      sg13_lv_nmos w=8u     l=0.13u ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
xpbh1   vbe_h    swap     npn_b    vbe_h    sg13_lv_pmos w=8u     l=0.13u ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
xpbh2   vbe_h    swap     npn_b    vbe_h    sg13_lv_pmos w=8u     l=0.13u ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u

* swap high
xnbl    vbe_l    swap     npn_b    vss      sg13_lv_nmos w=1u     l=0.13u ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xpbl    vbe_l    swap_b   npn_b    vbe_l    sg13_lv_pmos w=2u     l=0.13u ad=0.68p  as=0.68p  pd=4.68u   ps=4.68u
xnah    vbe_h    swap     npn_a    vss      sg13_lv_nmos w=8u     l=0.13u ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
xpah1   vbe_h    swap_b   npn_a    vbe_h    sg13_lv_pmos w=8u     l=0.13u ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
xpah2   vbe_h    swap_b   npn_a    vbe_h    sg13_lv_pmos w=8u     l=0.13u ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u

*--- decoupling -----------------------------------------------------------------
* MIM, 0.75 pF on vbe_l and 12 pF on vbe_h. The first integrator's input
* plates kick vbe_l by up to 50 mV at the start of each phase (Cv charged
* from vss, Cs from vbe_h), and the node must come back within 0.05 mV before
* the phase ends, 195 ns later. At trim code 0 and 85 C vbe_l sits behind
* about 17 kohm (the npn's 1/gm and the sense switch); with 0.75 pF beside the
* integrator's plates, switches and wiring (about 0.9 pF) its time constant is
* about 29 ns, six or more time constants a phase. With 6 pF (96 ns) the
* sampled dVBE stood 0.6 to 1.6 mV off its DC value at code 0 (doc/failures.rst
* 7.4). vbe_h has eight times the npn transconductance and keeps about eight
* times the total capacitance (12 pF and its own loads), so both nodes recover
* from a common disturbance with the same time constant and dVBE stays clear
* of it. MOS gate capacitors were used first; the kit's MOS model puts their
* gate charge behind RINT/(W L), about 3 mohm for a 48 pF bank, and with them
* gear stopped the whole channel at every corner.
xclm1   vbe_l    vss      cap_cmim w=22.3u l=22.3u
xchm1   vbe_h    vss      cap_cmim w=63u l=63u
xchm2   vbe_h    vss      cap_cmim w=63u l=63u

* vdd coupling balance on vbe_h
* A supply step reaches vbe_l and vbe_h through the first integrator's input
* switches and the mirror outputs. For the step to stay common mode, vbe_h must
* take eight times the charge of vbe_l, as it has eight times the capacitance.
* 513 fF from vdd do that: for a 50 mV step at slow_cold the two nodes moved
* by 1.18 and 1.32 mV with the integrator in p1 and by 2.73 and 2.51 mV in p2,
* against 1.15 and 0.94 mV with the 280 fF that balanced the 6 pF and 48 pF
* (doc/failures.rst 7.4).
xcbh    vbe_h    vdd      cap_cmim w=18.5u l=18.5u

*--- wire ------------------------------------------------------------------------
cw0     gate1    vss      2f
cw1     gate2    vss      2f
cw2     gate3    vss      2f
cwm     master   vss      20f
cwl     out_l    vss      5f
cwh     out_h    vss      30f
cwa     npn_a    vss      10f
cwb     npn_b    vss      10f
cwd     det      vss      3f
.ends front_end
