*-------------------------------------------------------------------------------
* int2.spice  second integrator with the comparator's adder
*-------------------------------------------------------------------------------

.subckt int2 v1p v1n v2p v2n cmpp cmpn p1 p1b p1d p1db p2 p2b p2d p2db rst
+ vcm_in vcm_out ibias vdd vss

xnet  v1p v1n sum2p sum2n v2p v2n cmpp cmpn p1 p1b p1d p1db p2 p2b p2d p2db
+     rst vcm_in vcm_out vdd vss int2_network
xota  sum2p sum2n v2p v2n cmfb vbias_cm ibias vdd vss ota
xcmfb v2p v2n cmfb vcm_out vbias_cm p1 p1b p2 p2b vdd vss cmfb

.ends int2
