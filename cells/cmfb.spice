*-------------------------------------------------------------------------------
* cmfb.spice  switched-capacitor common-mode feedback
*-------------------------------------------------------------------------------

.subckt cmfb outp outn cmfb vcm_out vbias_cm p1 p1b p2 p2b vdd vss

*--- sense capacitors -----------------------------------------------------------
* 2 units a side. Top plates face the high-impedance cmfb node.
XCS1  cmfb   outp     cap_cmim w=4u l=4u
XCS2  cmfb   outp     cap_cmim w=4u l=4u
XCS3  cmfb   outn     cap_cmim w=4u l=4u
XCS4  cmfb   outn     cap_cmim w=4u l=4u

*--- refresh capacitors ---------------------------------------------------------
* 2 units a side, so each cycle removes half of the sense error
XCR1  rtop_p rbot_p   cap_cmim w=4u l=4u
XCR2  rtop_p rbot_p   cap_cmim w=4u l=4u
XCR3  rtop_n rbot_n   cap_cmim w=4u l=4u
XCR4  rtop_n rbot_n   cap_cmim w=4u l=4u

*--- p1 refresh -----------------------------------------------------------------
* TGs on the vdd/2 side, where an NMOS with a 1.08 V gate is marginal when
* slow and cold. NMOS alone on the vbias_cm side (0.2 to 0.35 V).
XM1N  rbot_p p1  vcm_out  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM1P  rbot_p p1b vcm_out  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM2N  rbot_n p1  vcm_out  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM2P  rbot_n p1b vcm_out  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM3N  rtop_p p1  vbias_cm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM4N  rtop_n p1  vbias_cm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

*--- p2 charge sharing ----------------------------------------------------------
XM5N  rbot_p p2  outp     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM5P  rbot_p p2b outp     vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM6N  rbot_n p2  outn     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM6P  rbot_n p2b outn     vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM7N  rtop_p p2  cmfb     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM8N  rtop_n p2  cmfb     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends cmfb
