*-------------------------------------------------------------------------------
* comparator.spice  StrongARM comparator with SR latch and sense inversion
*-------------------------------------------------------------------------------
.subckt comparator inp inn strobe rst swap bs bs_b vdd vss

*--- evaluate clock -------------------------------------------------------------
* The latch is held in precharge while rst is high, which keeps q low.
XMNK0    strobe_n strobe  vss     vss  sg13_lv_nmos  w=0.5u   l=0.13u  ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u   $ about 3 fF on the strobe line
XMPK0    strobe_n strobe  vdd     vdd  sg13_lv_pmos  w=1u     l=0.13u  ad=0.34p    as=0.34p    pd=2.68u   ps=2.68u
XMNR0    rst_n   rst     vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   $ static input
XMPR0    rst_n   rst     vdd     vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u
XMNK1a   ck      strobe_n vss     vss  sg13_lv_nmos  w=1u     l=0.13u  ad=0.34p    as=0.34p    pd=2.68u   ps=2.68u   $ about 12 fF of tail and precharge gates
XMNK1b   ck      rst     vss     vss  sg13_lv_nmos  w=1u     l=0.13u  ad=0.34p    as=0.34p    pd=2.68u   ps=2.68u
XMPK1a   ck      strobe_n nK1     vdd  sg13_lv_pmos  w=2.5u   l=0.13u  ad=0.85p    as=0.85p    pd=5.68u   ps=5.68u
XMPK1b   nK1     rst     vdd     vdd  sg13_lv_pmos  w=2.5u   l=0.13u  ad=0.85p    as=0.85p    pd=5.68u   ps=5.68u

*--- StrongARM latch ------------------------------------------------------------
XMT      tail    ck      vss     vss  sg13_lv_nmos  w=2u     l=0.13u  ad=0.68p    as=0.68p    pd=4.68u   ps=4.68u   $ tail switch, not a current limit
XMI1     sp      inp     tail    vss  sg13_lv_nmos  w=2u     l=0.13u  ad=0.68p    as=0.68p    pd=4.68u   ps=4.68u   $ input pair, speed at 0.54 V against kickback
XMI2     sn      inn     tail    vss  sg13_lv_nmos  w=2u     l=0.13u  ad=0.68p    as=0.68p    pd=4.68u   ps=4.68u   $ matches XMI1
XMN1     xp      xn      sp      vss  sg13_lv_nmos  w=1u     l=0.13u  ad=0.34p    as=0.34p    pd=2.68u   ps=2.68u   $ cross-coupled pair
XMN2     xn      xp      sn      vss  sg13_lv_nmos  w=1u     l=0.13u  ad=0.34p    as=0.34p    pd=2.68u   ps=2.68u   $ matches XMN1
XMP1     xp      xn      vdd     vdd  sg13_lv_pmos  w=1u     l=0.13u  ad=0.34p    as=0.34p    pd=2.68u   ps=2.68u   $ cross-coupled pair
XMP2     xn      xp      vdd     vdd  sg13_lv_pmos  w=1u     l=0.13u  ad=0.34p    as=0.34p    pd=2.68u   ps=2.68u   $ matches XMP1
XMR1     xp      ck      vdd     vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u   $ precharge, small against the 200 ns reset time
XMR2     xn      ck      vdd     vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u
XMR3     sp      ck      vdd     vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u
XMR4     sn      ck      vdd     vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u

*--- output sense ---------------------------------------------------------------
* Low-threshold inverters isolate xp and xn from the latch state, whose
* gate load differs by side and would otherwise add a memory offset.
XMNY1    yp      xp      vss     vss  sg13_lv_nmos  w=0.8u   l=0.13u  ad=0.272p   as=0.272p   pd=2.28u   ps=2.28u   $ low threshold, ignores the common-mode dip
XMPY1    yp      xp      vdd     vdd  sg13_lv_pmos  w=0.4u   l=0.13u  ad=0.136p   as=0.136p   pd=1.48u   ps=1.48u
XMNY2    yn      xn      vss     vss  sg13_lv_nmos  w=0.8u   l=0.13u  ad=0.272p   as=0.272p   pd=2.28u   ps=2.28u   $ matches Y1
XMPY2    yn      xn      vdd     vdd  sg13_lv_pmos  w=0.4u   l=0.13u  ad=0.136p   as=0.136p   pd=1.48u   ps=1.48u
XMNZ1    zp      yp      vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   $ minimum, drives one gate
XMPZ1    zp      yp      vdd     vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u
XMNZ2    zn      yn      vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u
XMPZ2    zn      yn      vdd     vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u

*--- SR latch -------------------------------------------------------------------
* q is set when inp wins. The spare input of LQ is tied high to mirror LB.
XMNLQa   q       zp      nLQ1    vss  sg13_lv_nmos  w=1u     l=0.13u  ad=0.34p    as=0.34p    pd=2.68u   ps=2.68u   $ small, not in the regeneration loop
XMNLQb   nLQ1    qb      nLQ2    vss  sg13_lv_nmos  w=1u     l=0.13u  ad=0.34p    as=0.34p    pd=2.68u   ps=2.68u
XMNLQc   nLQ2    vdd     vss     vss  sg13_lv_nmos  w=1u     l=0.13u  ad=0.34p    as=0.34p    pd=2.68u   ps=2.68u
XMPLQa   q       zp      vdd     vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u
XMPLQb   q       qb      vdd     vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u
XMPLQc   q       vdd     vdd     vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u
XMNLBa   qb      zn      nLB1    vss  sg13_lv_nmos  w=1u     l=0.13u  ad=0.34p    as=0.34p    pd=2.68u   ps=2.68u
XMNLBb   nLB1    q       nLB2    vss  sg13_lv_nmos  w=1u     l=0.13u  ad=0.34p    as=0.34p    pd=2.68u   ps=2.68u
XMNLBc   nLB2    rst_n   vss     vss  sg13_lv_nmos  w=1u     l=0.13u  ad=0.34p    as=0.34p    pd=2.68u   ps=2.68u
XMPLBa   qb      zn      vdd     vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u
XMPLBb   qb      q       vdd     vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u
XMPLBc   qb      rst_n   vdd     vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u

*--- sense inversion and drivers ------------------------------------------------
XMNW0    swap_n  swap    vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   $ static input
XMPW0    swap_n  swap    vdd     vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u
XMNX1a   bs_n    q       nX1a    vss  sg13_lv_nmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u   $ xnor, drives one driver
XMNX1b   nX1a    swap_n  vss     vss  sg13_lv_nmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u
XMNX1c   bs_n    qb      nX1c    vss  sg13_lv_nmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u
XMNX1d   nX1c    swap    vss     vss  sg13_lv_nmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u
XMPX1a   pX1     q       vdd     vdd  sg13_lv_pmos  w=1.2u   l=0.13u  ad=0.408p   as=0.408p   pd=3.08u   ps=3.08u
XMPX1b   pX1     swap_n  vdd     vdd  sg13_lv_pmos  w=1.2u   l=0.13u  ad=0.408p   as=0.408p   pd=3.08u   ps=3.08u
XMPX1c   bs_n    qb      pX1     vdd  sg13_lv_pmos  w=1.2u   l=0.13u  ad=0.408p   as=0.408p   pd=3.08u   ps=3.08u
XMPX1d   bs_n    swap    pX1     vdd  sg13_lv_pmos  w=1.2u   l=0.13u  ad=0.408p   as=0.408p   pd=3.08u   ps=3.08u
XMNX2a   bs_p    q       nX2a    vss  sg13_lv_nmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u   $ xor, matches X1
XMNX2b   nX2a    swap    vss     vss  sg13_lv_nmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u
XMNX2c   bs_p    qb      nX2c    vss  sg13_lv_nmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u
XMNX2d   nX2c    swap_n  vss     vss  sg13_lv_nmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u
XMPX2a   pX2     q       vdd     vdd  sg13_lv_pmos  w=1.2u   l=0.13u  ad=0.408p   as=0.408p   pd=3.08u   ps=3.08u
XMPX2b   pX2     swap    vdd     vdd  sg13_lv_pmos  w=1.2u   l=0.13u  ad=0.408p   as=0.408p   pd=3.08u   ps=3.08u
XMPX2c   bs_p    qb      pX2     vdd  sg13_lv_pmos  w=1.2u   l=0.13u  ad=0.408p   as=0.408p   pd=3.08u   ps=3.08u
XMPX2d   bs_p    swap_n  pX2     vdd  sg13_lv_pmos  w=1.2u   l=0.13u  ad=0.408p   as=0.408p   pd=3.08u   ps=3.08u
XMNO1    bs      bs_n    vss     vss  sg13_lv_nmos  w=1u     l=0.13u  ad=0.34p    as=0.34p    pd=2.68u   ps=2.68u   $ 100 fF of gating logic and wire
XMPO1    bs      bs_n    vdd     vdd  sg13_lv_pmos  w=2.5u   l=0.13u  ad=0.85p    as=0.85p    pd=5.68u   ps=5.68u
XMNO2    bs_b    bs_p    vss     vss  sg13_lv_nmos  w=1u     l=0.13u  ad=0.34p    as=0.34p    pd=2.68u   ps=2.68u   $ matches O1
XMPO2    bs_b    bs_p    vdd     vdd  sg13_lv_pmos  w=2.5u   l=0.13u  ad=0.85p    as=0.85p    pd=5.68u   ps=5.68u

*--- wire loads -----------------------------------------------------------------
Cwstrobe_n strobe_n vss     2f
Cwrst_n  rst_n   vss     2f
Cwck     ck      vss     2f
Cwtail   tail    vss     2f
Cwsp     sp      vss     2f
Cwsn     sn      vss     2f
Cwxp     xp      vss     2f
Cwxn     xn      vss     2f
Cwyp     yp      vss     2f
Cwyn     yn      vss     2f
Cwzp     zp      vss     2f
Cwzn     zn      vss     2f
Cwq      q       vss     2f
Cwqb     qb      vss     2f
Cwswap_n swap_n  vss     2f
Cwbs_n   bs_n    vss     2f
Cwbs_p   bs_p    vss     2f

.ends comparator
