*-------------------------------------------------------------------------------
* ota.spice  gain-boosted folded-cascode OTA, PMOS inputs
*-------------------------------------------------------------------------------
* Device widths are whole fingers of 4 um (2 um in the boosters), since the
* kit's model bends its current density for single fingers wider than about
* 16 um. ad/as/pd/ps follow the kit's multi-finger formulas.

.subckt ota inp inn outp outn cmfb vbias_cm ibias vdd vss

*--- bias branch ----------------------------------------------------------------
* ibias (4 uA in the first integrator, 2 uA in the second) sets every current
* by ratio. The NMOS densities match the folding sinks, the PMOS the sources.
XMNB  ibias    ibias    vss    vss  sg13_lv_nmos w=8u  l=2u   ng=2  ad=1.52p as=2.72p pd=8.76u  ps=17.36u
XMNP  bias_pk  ibias    vss    vss  sg13_lv_nmos w=8u  l=2u   ng=2  ad=1.52p as=2.72p pd=8.76u  ps=17.36u
XMNK  bias_p   bias_nc  bias_pk vss sg13_lv_nmos w=8u  l=0.5u ng=2  ad=1.52p as=2.72p pd=8.76u  ps=17.36u
XMPB  bias_p   bias_p   vdd    vdd  sg13_lv_pmos w=8u  l=1u   ng=2  ad=1.52p as=2.72p pd=8.76u  ps=17.36u

*--- CMFB reference -------------------------------------------------------------
* RC from the sink bias, so the refresh switches cannot kick the sinks
XRCM  ibias    vbias_cm vss         rhigh    w=0.5u l=17u
XCCM  vbias_cm vss                  cap_cmim w=5.6u l=5.6u

*--- cascode gate bias ----------------------------------------------------------
* Long narrow diodes sit one saturation voltage above the devices they bias.
* XMSU trickles current into bias_nc: without it bias_nc and bias_p can both
* rest at zero current, since each branch is fed by the other.
XMPN  bias_nc  bias_p   vdd    vdd  sg13_lv_pmos w=4u  l=1u   ng=1  ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMNC  bias_nc  bias_nc  vss    vss  sg13_lv_nmos w=0.8u l=4u  ng=1  ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMSU  bias_nc  vss      vdd    vdd  sg13_lv_pmos w=0.5u l=20u ng=1  ad=0.17p as=0.17p pd=1.68u  ps=1.68u
XMNQ  bias_pc  ibias    vss    vss  sg13_lv_nmos w=4u  l=2u   ng=1  ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMPC  bias_pc  bias_pc  vdd    vdd  sg13_lv_pmos w=1u  l=2u   ng=1  ad=0.34p as=0.34p pd=2.68u  ps=2.68u

*--- folding-node reference -----------------------------------------------------
* replica sink and cascode at the folding branch's density
XMPR  rep_d    bias_p   vdd    vdd  sg13_lv_pmos w=3u  l=1u   ng=1  ad=1.02p as=1.02p pd=6.68u  ps=6.68u
XMNR  rep_d    bias_nc  vref   vss  sg13_lv_nmos w=4u  l=0.5u ng=1  ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMBR  vref     ibias    vss    vss  sg13_lv_nmos w=3u  l=2u   ng=1  ad=1.02p as=1.02p pd=6.68u  ps=6.68u

*--- tail and input pair --------------------------------------------------------
* 20 uA tail. Wide short pair in weak inversion for gm above 125 uS at the
* fast hot corner, bulk on the tail to keep headroom at vcm_in = 0.27 V.
XMT   tail     bias_p   vdd    vdd  sg13_lv_pmos w=40u l=1u   ng=10 ad=7.6p  as=8.8p  pd=43.8u  ps=52.4u
XMI1  fold_n   inp      tail   tail sg13_lv_pmos w=16u l=0.5u ng=4  ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMI2  fold_n   inp      tail   tail sg13_lv_pmos w=16u l=0.5u ng=4  ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMI3  fold_p   inn      tail   tail sg13_lv_pmos w=16u l=0.5u ng=4  ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMI4  fold_p   inn      tail   tail sg13_lv_pmos w=16u l=0.5u ng=4  ad=3.04p as=4.24p pd=17.52u ps=26.12u

*--- NMOS sinks -----------------------------------------------------------------
* 16 uA a side, a quarter of it on cmfb. The small share keeps the gate load
* on the CMFB capacitors low, which sets how fast the refresh acts at start-up.
XMB1  fold_p   ibias    vss    vss  sg13_lv_nmos w=24u l=2u   ng=6  ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMB2  fold_p   cmfb     vss    vss  sg13_lv_nmos w=8u  l=2u   ng=2  ad=1.52p as=2.72p pd=8.76u  ps=17.36u
XMB3  fold_n   ibias    vss    vss  sg13_lv_nmos w=24u l=2u   ng=6  ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMB4  fold_n   cmfb     vss    vss  sg13_lv_nmos w=8u  l=2u   ng=2  ad=1.52p as=2.72p pd=8.76u  ps=17.36u

*--- cascodes and PMOS sources --------------------------------------------------
* 6 uA output branches, short cascodes for a high folding-node pole
XMCN1 outp     boost_p  fold_p vss  sg13_lv_nmos w=8u  l=0.5u ng=2  ad=1.52p as=2.72p pd=8.76u  ps=17.36u
XMCN2 outn     boost_n  fold_n vss  sg13_lv_nmos w=8u  l=0.5u ng=2  ad=1.52p as=2.72p pd=8.76u  ps=17.36u
XMCP1 outp     bias_pc  src_p  vdd  sg13_lv_pmos w=12u l=0.5u ng=3  ad=2.88p as=2.88p pd=17.44u ps=17.44u
XMCP2 outn     bias_pc  src_n  vdd  sg13_lv_pmos w=12u l=0.5u ng=3  ad=2.88p as=2.88p pd=17.44u ps=17.44u
XMS1  src_p    bias_p   vdd    vdd  sg13_lv_pmos w=12u l=1u   ng=3  ad=2.88p as=2.88p pd=17.44u ps=17.44u
XMS2  src_n    bias_p   vdd    vdd  sg13_lv_pmos w=12u l=1u   ng=3  ad=2.88p as=2.88p pd=17.44u ps=17.44u

*--- cascode gain boosters ------------------------------------------------------
* The kit's NMOS has an Early voltage near 2 V, so the plain NMOS cascode
* stops the gain near 50 dB. A 1 uA PMOS-input amplifier a side holds each
* folding node at vref and raises the NMOS side's output resistance by its
* gain. PMOS inputs accept the folding node's 0.15 to 0.3 V, and their bulk
* on vdd lifts the tail node for headroom.
XMGT1 gtail_p  bias_p   vdd    vdd  sg13_lv_pmos w=2u  l=1u   ng=1  ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMGA1 gdio_p   vref     gtail_p vdd sg13_lv_pmos w=2u  l=1u   ng=1  ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMGB1 boost_p  fold_p   gtail_p vdd sg13_lv_pmos w=2u  l=1u   ng=1  ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMGM1 gdio_p   gdio_p   vss    vss  sg13_lv_nmos w=1u  l=2u   ng=1  ad=0.34p as=0.34p pd=2.68u  ps=2.68u
XMGO1 boost_p  gdio_p   vss    vss  sg13_lv_nmos w=1u  l=2u   ng=1  ad=0.34p as=0.34p pd=2.68u  ps=2.68u
XMGT2 gtail_n  bias_p   vdd    vdd  sg13_lv_pmos w=2u  l=1u   ng=1  ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMGA2 gdio_n   vref     gtail_n vdd sg13_lv_pmos w=2u  l=1u   ng=1  ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMGB2 boost_n  fold_n   gtail_n vdd sg13_lv_pmos w=2u  l=1u   ng=1  ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMGM2 gdio_n   gdio_n   vss    vss  sg13_lv_nmos w=1u  l=2u   ng=1  ad=0.34p as=0.34p pd=2.68u  ps=2.68u
XMGO2 boost_n  gdio_n   vss    vss  sg13_lv_nmos w=1u  l=2u   ng=1  ad=0.34p as=0.34p pd=2.68u  ps=2.68u

*--- output compensation --------------------------------------------------------
* 100 fF a side lowers the crossover with bs = 1, where only Cv loads the
* summing nodes, below the folding-node pole
XCC1  outp     vss                  cap_cmim w=8.2u l=8.2u
XCC2  outn     vss                  cap_cmim w=8.2u l=8.2u

.ends ota
