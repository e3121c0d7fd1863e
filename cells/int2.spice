*-------------------------------------------------------------------------------
* int2.spice  second integrator with the comparator's adder
*-------------------------------------------------------------------------------

.subckt int2_flip v1p v1n v2p v2n cmpp cmpn p1 p1b p1d p1db p2 p2b p2d p2db rst
+ swq swqb vcm_in vcm_out ibias vdd vss

xnet  v1p v1n sum2p sum2n v2p v2n cmpp cmpn p1 p1b p1d p1db p2 p2b p2d p2db
+     rst swq swqb vcm_in vcm_out vdd vss int2_network
xota  sum2p sum2n v2p v2n cmfb vbias_cm ibias vdd vss ota
xcmfb v2p v2n cmfb vcm_out vbias_cm p1 p1b p2 p2b vdd vss cmfb

.ends int2_flip

*--- Cint2 held in its swq-low place ---------------------------------------------
* For benches whose swap stays low or whose bitstream is fixed. The nodes
* keep the names of int2_flip, which the benches' start-up aids name.
.subckt int2 v1p v1n v2p v2n cmpp cmpn p1 p1b p1d p1db p2 p2b p2d p2db rst
+ vcm_in vcm_out ibias vdd vss

xnet  v1p v1n sum2p sum2n v2p v2n cmpp cmpn p1 p1b p1d p1db p2 p2b p2d p2db
+     rst vss vdd vcm_in vcm_out vdd vss int2_network
xota  sum2p sum2n v2p v2n cmfb vbias_cm ibias vdd vss ota
xcmfb v2p v2n cmfb vcm_out vbias_cm p1 p1b p2 p2b vdd vss cmfb

.ends int2
