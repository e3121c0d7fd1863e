*-------------------------------------------------------------------------------
* int2_network.spice  second-integrator switches, capacitors and adder
*-------------------------------------------------------------------------------
* Int2 samples v1 in p1 and integrates in p2 with Cs2/Cint2 = 0.5 (inverting:
* v2 moves by -0.5 v1 a cycle). The adder gives the comparator 4 units of v1
* and 2 units of -v2 a side, the 2 v1 + v2 feed-forward sum with int2's sign.
* Unit cap_cmim 4u x 4u (about 24.6 fF); PLUS faces the OTA or the comparator.
* Gate geometry: ad=as=w*0.34u, pd=ps=2*(w+0.34u).

.subckt int2_network v1p v1n sum2p sum2n v2p v2n cmpp cmpn p1 p1b p1d p1db p2
+ p2b p2d p2db rst vcm_in vcm_out vdd vss

*--- sampling capacitors Cs2, 5 units a side -------------------------------------
xc_s1    b2p   a2p   cap_cmim w=4u l=4u
xc_s2    b2p   a2p   cap_cmim w=4u l=4u
xc_s3    b2p   a2p   cap_cmim w=4u l=4u
xc_s4    b2p   a2p   cap_cmim w=4u l=4u
xc_s5    b2p   a2p   cap_cmim w=4u l=4u
xc_s6    b2n   a2n   cap_cmim w=4u l=4u
xc_s7    b2n   a2n   cap_cmim w=4u l=4u
xc_s8    b2n   a2n   cap_cmim w=4u l=4u
xc_s9    b2n   a2n   cap_cmim w=4u l=4u
xc_s10   b2n   a2n   cap_cmim w=4u l=4u

*--- integrating capacitors Cint2, 10 units a side -------------------------------
xc_i1    sum2p v2n   cap_cmim w=4u l=4u
xc_i2    sum2p v2n   cap_cmim w=4u l=4u
xc_i3    sum2p v2n   cap_cmim w=4u l=4u
xc_i4    sum2p v2n   cap_cmim w=4u l=4u
xc_i5    sum2p v2n   cap_cmim w=4u l=4u
xc_i6    sum2p v2n   cap_cmim w=4u l=4u
xc_i7    sum2p v2n   cap_cmim w=4u l=4u
xc_i8    sum2p v2n   cap_cmim w=4u l=4u
xc_i9    sum2p v2n   cap_cmim w=4u l=4u
xc_i10   sum2p v2n   cap_cmim w=4u l=4u
xc_i11   sum2n v2p   cap_cmim w=4u l=4u
xc_i12   sum2n v2p   cap_cmim w=4u l=4u
xc_i13   sum2n v2p   cap_cmim w=4u l=4u
xc_i14   sum2n v2p   cap_cmim w=4u l=4u
xc_i15   sum2n v2p   cap_cmim w=4u l=4u
xc_i16   sum2n v2p   cap_cmim w=4u l=4u
xc_i17   sum2n v2p   cap_cmim w=4u l=4u
xc_i18   sum2n v2p   cap_cmim w=4u l=4u
xc_i19   sum2n v2p   cap_cmim w=4u l=4u
xc_i20   sum2n v2p   cap_cmim w=4u l=4u

*--- adder capacitors --------------------------------------------------------------
xc_a1    cmpp  e1p   cap_cmim w=4u l=4u
xc_a2    cmpp  e1p   cap_cmim w=4u l=4u
xc_a3    cmpp  e1p   cap_cmim w=4u l=4u
xc_a4    cmpp  e1p   cap_cmim w=4u l=4u
xc_a5    cmpp  e2p   cap_cmim w=4u l=4u
xc_a6    cmpp  e2p   cap_cmim w=4u l=4u
xc_a7    cmpn  e1n   cap_cmim w=4u l=4u
xc_a8    cmpn  e1n   cap_cmim w=4u l=4u
xc_a9    cmpn  e1n   cap_cmim w=4u l=4u
xc_a10   cmpn  e1n   cap_cmim w=4u l=4u
xc_a11   cmpn  e2n   cap_cmim w=4u l=4u
xc_a12   cmpn  e2n   cap_cmim w=4u l=4u

*--- input-side switches -------------------------------------------------------------
* v1 sits near vdd/2, the weak spot of a TG at 1.08 V: 2u/4u keeps Cs2 within
* a few ns there.
xs_1n    a2p   p1d   v1p   vss   sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs_1p    a2p   p1db  v1p   vdd   sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs_2n    a2n   p1d   v1n   vss   sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs_2p    a2n   p1db  v1n   vdd   sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* plates shorted in p2: moves the differential charge only
xs_3n    a2p   p2d   a2n   vss   sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs_3p    a2p   p2db  a2n   vdd   sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

*--- OTA-side switches -----------------------------------------------------------------
xo_1     b2p   p1    vcm_in vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo_2     b2p   p2    sum2p vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo_3     b2n   p1    vcm_in vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo_4     b2n   p2    sum2n vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

*--- adder switches ------------------------------------------------------------------
* Tops rest on vcm_out in p1, bottoms in p1d; the bottoms join v1 and -v2 from
* p1d falling to p1d rising, so the sum holds through p2 and the strobe after
* it. Resetting the bottoms on p1d rather than p1 keeps them from shorting v1
* to vcm_out while p1db is still high.
xa_t1n   cmpp  p1    vcm_out vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_t1p   cmpp  p1b   vcm_out vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa_t2n   cmpn  p1    vcm_out vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_t2p   cmpn  p1b   vcm_out vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa_r1n   e1p   p1d   vcm_out vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_r1p   e1p   p1db  vcm_out vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa_r2n   e2p   p1d   vcm_out vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_r2p   e2p   p1db  vcm_out vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa_r3n   e1n   p1d   vcm_out vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_r3p   e1n   p1db  vcm_out vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa_r4n   e2n   p1d   vcm_out vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_r4p   e2n   p1db  vcm_out vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa_s1n   e1p   p1db  v1p   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_s1p   e1p   p1d   v1p   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa_s2n   e2p   p1db  v2n   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_s2p   e2p   p1d   v2n   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa_s3n   e1n   p1db  v1n   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_s3p   e1n   p1d   v1n   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa_s4n   e2n   p1db  v2p   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_s4p   e2n   p1d   v2p   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

*--- reset -------------------------------------------------------------------------
xr_in    rstb  rst   vss   vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr_ip    rstb  rst   vdd   vdd   sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr_s1    sum2p rst   vcm_in vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr_s2    sum2n rst   vcm_in vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr_on    v2p   rst   v2n   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr_op    v2p   rstb  v2n   vdd   sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

*--- estimated plate parasitics and wiring -------------------------------------------
cw_a2p   a2p   vss   16f
cw_a2n   a2n   vss   16f
cw_b2p   b2p   vss   4f
cw_b2n   b2n   vss   4f
cw_s2p   sum2p vss   5f
cw_s2n   sum2n vss   5f
cw_v2p   v2p   vss   26f
cw_v2n   v2n   vss   26f
cw_e1p   e1p   vss   11f
cw_e1n   e1n   vss   11f
cw_e2p   e2p   vss   7f
cw_e2n   e2n   vss   7f
cw_cmpp  cmpp  vss   5f
cw_cmpn  cmpn  vss   5f

.ends int2_network
