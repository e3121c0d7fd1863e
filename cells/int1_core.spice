*-------------------------------------------------------------------------------
* int1_core.spice  first integrator, the drawn core
*-------------------------------------------------------------------------------

.subckt int1_core vbe_l vbe_h v1p v1n p1 p1b p1d p1db p2 p2b p2d p2db bs bs_b
+ swap swq swqb rst vcm_in vcm_out ibias vdd vss

xsw   vbe_l vbe_h dip din dop don vip vin vop von sump sumn v1p v1n p1 p1b p1d
+     p1db p2 p2b p2d p2db bs bs_b swap swq swqb rst vcm_in vdd vss int1_switches
xcap  dip dop din don vip vop vin von sump sumn v1p v1n vss int1_caps
xota  sump sumn v1p v1n cmfb vbias_cm ibias vdd vss ota
xcmfb v1p v1n cmfb vcm_out vbias_cm p1 p1b p2 p2b vdd vss cmfb

.ends int1_core
