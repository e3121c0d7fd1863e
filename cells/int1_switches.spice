*-------------------------------------------------------------------------------
* int1_switches.spice  first-integrator switches, gating and reset
*-------------------------------------------------------------------------------
* Input-side plates (d*, v* with i) move on the delayed phases, OTA-side plates
* (d*, v* with o) on the advanced ones, so the OTA side always opens first.
* Gate geometry: ad=as=w*0.34u, pd=ps=2*(w+0.34u), the kit's single-finger values.

.subckt int1_switches vbe_l vbe_h dip din dop don vip vin vop von sump sumn outp
+ outn p1 p1b p1d p1db p2 p2b p2d p2db bs bs_b swap swq swqb rst vcm_in vdd vss

*--- swap re-timing latch ------------------------------------------------------
* Transparent in p1 only, so the input connections, the front end and the
* comparator sense change together, well away from the integrating phase.
xl_tgn   swap  p1    lx    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl_tgp   swap  p1b   lx    vdd   sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl_i1n   ly    lx    vss   vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl_i1p   ly    lx    vdd   vdd   sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl_i2n   lz    ly    vss   vss   sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xl_i2p   lz    ly    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
* weak keeper path, closed outside p1
xl_fbn   lz    p1b   lx    vss   sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xl_fbp   lz    p1    lx    vdd   sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
* output buffers: front-end swap switches, comparator and the muxes below
xl_bqn   swq   ly    vss   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl_bqp   swq   ly    vdd   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl_bbn   swqb  lz    vss   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl_bbp   swqb  lz    vdd   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

*--- input-side phase muxes ----------------------------------------------------
* fa = p1d & !swq | p2d & swq, fb = p2d & !swq | p1d & swq: swap trades the
* sampling and integrating connections of every input plate.
xa_n1    fab   p1d   an1   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_n2    an1   swqb  vss   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_n3    fab   p2d   an2   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_n4    an2   swq   vss   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_p1    ap1   p1d   vdd   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa_p2    ap1   swqb  vdd   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa_p3    fab   p2d   ap1   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa_p4    fab   swq   ap1   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa_in    fa    fab   vss   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_ip    fa    fab   vdd   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

xb_n1    fbb   p2d   bn1   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb_n2    bn1   swqb  vss   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb_n3    fbb   p1d   bn2   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb_n4    bn2   swq   vss   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb_p1    bp1   p2d   vdd   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb_p2    bp1   swqb  vdd   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb_p3    fbb   p1d   bp1   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb_p4    fbb   swq   bp1   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb_in    fb    fbb   vss   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb_ip    fb    fbb   vdd   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

*--- OTA-side gating by bs -----------------------------------------------------
* The selected branch reaches the summing nodes in p2; the other stays on
* vcm_in through p2, where its two halves' charges cancel.
* gds = p2 & !bs, gvs = p2 & bs
xg_dn1   gdsb  p2    gn1   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg_dn2   gn1   bs_b  vss   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg_dp1   gdsb  p2    vdd   vdd   sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg_dp2   gdsb  bs_b  vdd   vdd   sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg_din   gds   gdsb  vss   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg_dip   gds   gdsb  vdd   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

xg_vn1   gvsb  p2    gn2   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg_vn2   gn2   bs    vss   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg_vp1   gvsb  p2    vdd   vdd   sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg_vp2   gvsb  bs    vdd   vdd   sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg_vin   gvs   gvsb  vss   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg_vip   gvs   gvsb  vdd   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gdc = p1 | gvs, gvc = p1 | gds
xg_cn1   gdcb  p1    vss   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg_cn2   gdcb  gvs   vss   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg_cp1   gc1   p1    vdd   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg_cp2   gdcb  gvs   gc1   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg_cin   gdc   gdcb  vss   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg_cip   gdc   gdcb  vdd   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

xg_wn1   gvcb  p1    vss   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg_wn2   gvcb  gds   vss   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg_wp1   gc2   p1    vdd   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg_wp2   gvcb  gds   gc2   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg_win   gvc   gvcb  vss   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg_wip   gvc   gvcb  vdd   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

*--- input-side switches, dVBE branch --------------------------------------------
* TGs at 4u/8u: about 2 kohm at 0.7 V at the slow cold corner, 1 ns with Cs.
xs_d1n   dip   fa    vbe_l vss   sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs_d1p   dip   fab   vbe_l vdd   sg13_lv_pmos w=8u   l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs_d2n   dip   fb    vbe_h vss   sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs_d2p   dip   fbb   vbe_h vdd   sg13_lv_pmos w=8u   l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs_d3n   din   fa    vbe_h vss   sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs_d3p   din   fab   vbe_h vdd   sg13_lv_pmos w=8u   l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs_d4n   din   fb    vbe_l vss   sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs_d4p   din   fbb   vbe_l vdd   sg13_lv_pmos w=8u   l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

*--- input-side switches, VBE branch ---------------------------------------------
* Cv is a tenth of Cs, so a tenth of the width keeps the same time constant.
xs_v1n   vip   fa    vbe_l vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs_v1p   vip   fab   vbe_l vdd   sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs_v2n   vip   fb    vss   vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs_v3n   vin   fa    vss   vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs_v4n   vin   fb    vbe_l vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs_v4p   vin   fbb   vbe_l vdd   sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

*--- OTA-side switches -------------------------------------------------------------
* NMOS only: the plates sit near vcm_in (0.3 V), where a 1.08 V gate is ample.
xo_d1    dop   gdc   vcm_in vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo_d2    dop   gds   sump  vss   sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo_d3    don   gdc   vcm_in vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo_d4    don   gds   sumn  vss   sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo_v1    vop   gvc   vcm_in vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo_v2    vop   gvs   sump  vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo_v3    von   gvc   vcm_in vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo_v4    von   gvs   sumn  vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

*--- reset -------------------------------------------------------------------------
* Summing nodes to vcm_in and outputs shorted: Cint keeps its common-mode
* charge, so the PMOS pair stays at its input common mode.
xr_in    rstb  rst   vss   vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr_ip    rstb  rst   vdd   vdd   sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr_s1    sump  rst   vcm_in vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr_s2    sumn  rst   vcm_in vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr_on    outp  rst   outn  vss   sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_op    outp  rstb  outn  vdd   sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends int1_switches
