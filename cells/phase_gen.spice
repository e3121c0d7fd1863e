*-------------------------------------------------------------------------------
* phase_gen.spice  four-phase non-overlapping clock generator
*-------------------------------------------------------------------------------
.subckt phase_gen clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd vss

*--- clock input ----------------------------------------------------------------
XMNI0    clkn    clk     vss     vss  sg13_lv_nmos  w=0.5u   l=0.13u  ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u   $ small load on the clock line
XMPI0    clkn    clk     vdd     vdd  sg13_lv_pmos  w=1.2u   l=0.13u  ad=0.408p   as=0.408p   pd=3.08u   ps=3.08u
XMNI1    clkd    clkn    vss     vss  sg13_lv_nmos  w=0.5u   l=0.13u  ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u   $ feeds one NAND and the strobe gate
XMPI1    clkd    clkn    vdd     vdd  sg13_lv_pmos  w=1.2u   l=0.13u  ad=0.408p   as=0.408p   pd=3.08u   ps=3.08u

*--- p1 branch ------------------------------------------------------------------
* enable, held off until p2d has fallen
XMNA1a   a1      clkd    nA1     vss  sg13_lv_nmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u   $ drives one inverter
XMNA1b   nA1     f2      vss     vss  sg13_lv_nmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u
XMPA1a   a1      clkd    vdd     vdd  sg13_lv_pmos  w=0.8u   l=0.13u  ad=0.272p   as=0.272p   pd=2.28u   ps=2.28u
XMPA1b   a1      f2      vdd     vdd  sg13_lv_pmos  w=0.8u   l=0.13u  ad=0.272p   as=0.272p   pd=2.28u   ps=2.28u
XMNB1    b1      a1      vss     vss  sg13_lv_nmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u   $ fans out to three gates
XMPB1    b1      a1      vdd     vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ad=0.51p    as=0.51p    pd=3.68u   ps=3.68u

* p1 and p1b drivers
XMNPB1   p1b     b1      vss     vss  sg13_lv_nmos  w=1.5u   l=0.13u  ad=0.51p    as=0.51p    pd=3.68u   ps=3.68u   $ 0.3 pF, edge near 0.7 ns
XMPPB1   p1b     b1      vdd     vdd  sg13_lv_pmos  w=3u     l=0.13u  ad=1.02p    as=1.02p    pd=6.68u   ps=6.68u
XMNPN1   b1n     b1      vss     vss  sg13_lv_nmos  w=0.4u   l=0.13u  ad=0.136p   as=0.136p   pd=1.48u   ps=1.48u   $ predriver, 1/8 of the driver
XMPPN1   b1n     b1      vdd     vdd  sg13_lv_pmos  w=1u     l=0.13u  ad=0.34p    as=0.34p    pd=2.68u   ps=2.68u
XMNP1    p1      b1n     vss     vss  sg13_lv_nmos  w=3u     l=0.13u  ad=1.02p    as=1.02p    pd=6.68u   ps=6.68u   $ 0.6 pF, edge near 0.7 ns
XMPP1    p1      b1n     vdd     vdd  sg13_lv_pmos  w=6u     l=0.13u  ad=2.04p    as=2.04p    pd=12.68u  ps=12.68u

* delay to p1d
XMND1a   e1a     b1      vss     vss  sg13_lv_nmos  w=0.3u   l=2u     ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   $ long l sets the advance
XMPD1a   e1a     b1      vdd     vdd  sg13_lv_pmos  w=0.5u   l=2u     ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u
XMND1b   e1b     e1a     vss     vss  sg13_lv_nmos  w=0.3u   l=2u     ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   $ second long stage
XMPD1b   e1b     e1a     vdd     vdd  sg13_lv_pmos  w=0.5u   l=2u     ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u
XMND1c   e1c     e1b     vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   $ restores the edge
XMPD1c   e1c     e1b     vdd     vdd  sg13_lv_pmos  w=0.7u   l=0.13u  ad=0.238p   as=0.238p   pd=2.08u   ps=2.08u
XMND1d   c1      e1c     vss     vss  sg13_lv_nmos  w=0.5u   l=0.13u  ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u   $ fans out to two drivers
XMPD1d   c1      e1c     vdd     vdd  sg13_lv_pmos  w=1.2u   l=0.13u  ad=0.408p   as=0.408p   pd=3.08u   ps=3.08u

* p1d and p1db drivers
XMNQB1   p1db    c1      vss     vss  sg13_lv_nmos  w=2u     l=0.13u  ad=0.68p    as=0.68p    pd=4.68u   ps=4.68u   $ 0.4 pF, leads p1d by one stage
XMPQB1   p1db    c1      vdd     vdd  sg13_lv_pmos  w=4u     l=0.13u  ad=1.36p    as=1.36p    pd=8.68u   ps=8.68u
XMNQN1   c1n     c1      vss     vss  sg13_lv_nmos  w=0.4u   l=0.13u  ad=0.136p   as=0.136p   pd=1.48u   ps=1.48u   $ predriver
XMPQN1   c1n     c1      vdd     vdd  sg13_lv_pmos  w=1u     l=0.13u  ad=0.34p    as=0.34p    pd=2.68u   ps=2.68u
XMNQ1    p1d     c1n     vss     vss  sg13_lv_nmos  w=2u     l=0.13u  ad=0.68p    as=0.68p    pd=4.68u   ps=4.68u   $ 0.4 pF, edge near 0.7 ns
XMPQ1    p1d     c1n     vdd     vdd  sg13_lv_pmos  w=4u     l=0.13u  ad=1.36p    as=1.36p    pd=8.68u   ps=8.68u

* feedback from the loaded p1d
XMNF1a   g1      p1d     vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   $ small load on p1d
XMPF1a   g1      p1d     vdd     vdd  sg13_lv_pmos  w=0.7u   l=0.13u  ad=0.238p   as=0.238p   pd=2.08u   ps=2.08u
XMNF1b   h1      g1      vss     vss  sg13_lv_nmos  w=0.3u   l=2.6u   ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   $ long l sets the gap
XMPF1b   h1      g1      vdd     vdd  sg13_lv_pmos  w=0.5u   l=2.6u   ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u
XMNF1c   f1      h1      vss     vss  sg13_lv_nmos  w=0.3u   l=2.6u   ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   $ second long stage
XMPF1c   f1      h1      vdd     vdd  sg13_lv_pmos  w=0.5u   l=2.6u   ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u

*--- p2 branch ------------------------------------------------------------------
* enable, held off until p1d has fallen
XMNA2a   a2      clkn    nA2     vss  sg13_lv_nmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u   $ drives one inverter
XMNA2b   nA2     f1      vss     vss  sg13_lv_nmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u
XMPA2a   a2      clkn    vdd     vdd  sg13_lv_pmos  w=0.8u   l=0.13u  ad=0.272p   as=0.272p   pd=2.28u   ps=2.28u
XMPA2b   a2      f1      vdd     vdd  sg13_lv_pmos  w=0.8u   l=0.13u  ad=0.272p   as=0.272p   pd=2.28u   ps=2.28u
XMNB2    b2      a2      vss     vss  sg13_lv_nmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u   $ fans out to three gates
XMPB2    b2      a2      vdd     vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ad=0.51p    as=0.51p    pd=3.68u   ps=3.68u

* p2 and p2b drivers
XMNPB2   p2b     b2      vss     vss  sg13_lv_nmos  w=1.5u   l=0.13u  ad=0.51p    as=0.51p    pd=3.68u   ps=3.68u   $ 0.3 pF, edge near 0.7 ns
XMPPB2   p2b     b2      vdd     vdd  sg13_lv_pmos  w=3u     l=0.13u  ad=1.02p    as=1.02p    pd=6.68u   ps=6.68u
XMNPN2   b2n     b2      vss     vss  sg13_lv_nmos  w=0.4u   l=0.13u  ad=0.136p   as=0.136p   pd=1.48u   ps=1.48u   $ predriver, 1/8 of the driver
XMPPN2   b2n     b2      vdd     vdd  sg13_lv_pmos  w=1u     l=0.13u  ad=0.34p    as=0.34p    pd=2.68u   ps=2.68u
XMNP2    p2      b2n     vss     vss  sg13_lv_nmos  w=3u     l=0.13u  ad=1.02p    as=1.02p    pd=6.68u   ps=6.68u   $ 0.6 pF, edge near 0.7 ns
XMPP2    p2      b2n     vdd     vdd  sg13_lv_pmos  w=6u     l=0.13u  ad=2.04p    as=2.04p    pd=12.68u  ps=12.68u

* delay to p2d
XMND2a   e2a     b2      vss     vss  sg13_lv_nmos  w=0.3u   l=2u     ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   $ long l sets the advance
XMPD2a   e2a     b2      vdd     vdd  sg13_lv_pmos  w=0.5u   l=2u     ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u
XMND2b   e2b     e2a     vss     vss  sg13_lv_nmos  w=0.3u   l=2u     ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   $ second long stage
XMPD2b   e2b     e2a     vdd     vdd  sg13_lv_pmos  w=0.5u   l=2u     ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u
XMND2c   e2c     e2b     vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   $ restores the edge
XMPD2c   e2c     e2b     vdd     vdd  sg13_lv_pmos  w=0.7u   l=0.13u  ad=0.238p   as=0.238p   pd=2.08u   ps=2.08u
XMND2d   c2      e2c     vss     vss  sg13_lv_nmos  w=0.5u   l=0.13u  ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u   $ fans out to two drivers
XMPD2d   c2      e2c     vdd     vdd  sg13_lv_pmos  w=1.2u   l=0.13u  ad=0.408p   as=0.408p   pd=3.08u   ps=3.08u

* p2d and p2db drivers
XMNQB2   p2db    c2      vss     vss  sg13_lv_nmos  w=2u     l=0.13u  ad=0.68p    as=0.68p    pd=4.68u   ps=4.68u   $ 0.4 pF, leads p2d by one stage
XMPQB2   p2db    c2      vdd     vdd  sg13_lv_pmos  w=4u     l=0.13u  ad=1.36p    as=1.36p    pd=8.68u   ps=8.68u
XMNQN2   c2n     c2      vss     vss  sg13_lv_nmos  w=0.4u   l=0.13u  ad=0.136p   as=0.136p   pd=1.48u   ps=1.48u   $ predriver
XMPQN2   c2n     c2      vdd     vdd  sg13_lv_pmos  w=1u     l=0.13u  ad=0.34p    as=0.34p    pd=2.68u   ps=2.68u
XMNQ2    p2d     c2n     vss     vss  sg13_lv_nmos  w=2u     l=0.13u  ad=0.68p    as=0.68p    pd=4.68u   ps=4.68u   $ 0.4 pF, edge near 0.7 ns
XMPQ2    p2d     c2n     vdd     vdd  sg13_lv_pmos  w=4u     l=0.13u  ad=1.36p    as=1.36p    pd=8.68u   ps=8.68u

* feedback from the loaded p2d
XMNF2a   g2      p2d     vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   $ small load on p2d
XMPF2a   g2      p2d     vdd     vdd  sg13_lv_pmos  w=0.7u   l=0.13u  ad=0.238p   as=0.238p   pd=2.08u   ps=2.08u
XMNF2b   h2      g2      vss     vss  sg13_lv_nmos  w=0.3u   l=2.6u   ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   $ long l sets the gap
XMPF2b   h2      g2      vdd     vdd  sg13_lv_pmos  w=0.5u   l=2.6u   ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u
XMNF2c   f2      h2      vss     vss  sg13_lv_nmos  w=0.3u   l=2.6u   ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   $ second long stage
XMPF2c   f2      h2      vdd     vdd  sg13_lv_pmos  w=0.5u   l=2.6u   ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u

*--- strobe ---------------------------------------------------------------------
XMNT     p2n     p2      vss     vss  sg13_lv_nmos  w=0.3u   l=0.8u   ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   $ senses the loaded p2
XMPT     p2n     p2      vdd     vdd  sg13_lv_pmos  w=0.7u   l=0.8u   ad=0.238p   as=0.238p   pd=2.08u   ps=2.08u
XMNSa    strobe_n clkd    nS1     vss  sg13_lv_nmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u   $ clk high, p2 low, p1 not yet started: ends before the adder resets
XMNSb    nS1     p2n     nS2     vss  sg13_lv_nmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u
XMNSc    nS2     a1      vss     vss  sg13_lv_nmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u
XMPSa    strobe_n clkd    vdd     vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u
XMPSb    strobe_n p2n     vdd     vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u
XMPSc    strobe_n a1      vdd     vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u
XMNS     strobe  strobe_n vss     vss  sg13_lv_nmos  w=0.5u   l=0.13u  ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u   $ 50 fF, edge near 0.3 ns
XMPS     strobe  strobe_n vdd     vdd  sg13_lv_pmos  w=1.2u   l=0.13u  ad=0.408p   as=0.408p   pd=3.08u   ps=3.08u

*--- wire loads -----------------------------------------------------------------
Cwclkn   clkn    vss     2f
Cwclkd   clkd    vss     2f
Cwa1     a1      vss     2f
Cwb1     b1      vss     2f
Cwb1n    b1n     vss     2f
Cwe1a    e1a     vss     2f
Cwe1b    e1b     vss     2f
Cwe1c    e1c     vss     2f
Cwc1     c1      vss     2f
Cwc1n    c1n     vss     2f
Cwg1     g1      vss     2f
Cwh1     h1      vss     2f
Cwf1     f1      vss     2f
Cwa2     a2      vss     2f
Cwb2     b2      vss     2f
Cwb2n    b2n     vss     2f
Cwe2a    e2a     vss     2f
Cwe2b    e2b     vss     2f
Cwe2c    e2c     vss     2f
Cwc2     c2      vss     2f
Cwc2n    c2n     vss     2f
Cwg2     g2      vss     2f
Cwh2     h2      vss     2f
Cwf2     f2      vss     2f
Cwp2n    p2n     vss     2f
Cwstrobe_n strobe_n vss     2f

.ends phase_gen
