*-------------------------------------------------------------------------------
* bias.spice  reference diode and OTA bias currents
*-------------------------------------------------------------------------------

.subckt bias iref ibias_ota1 ibias_ota2 vdd vss

*--- reference diode ------------------------------------------------------------
* Five 1 uA units. The front end mirrors from this node, so its units keep
* exactly this geometry.
XMD1  iref       iref vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMD2  iref       iref vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMD3  iref       iref vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMD4  iref       iref vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMD5  iref       iref vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

*--- first-integrator OTA, 4 uA -------------------------------------------------
XMA1  ibias_ota1 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMA2  ibias_ota1 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMA3  ibias_ota1 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMA4  ibias_ota1 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

*--- second-integrator OTA, 2 uA ------------------------------------------------
XMB1  ibias_ota2 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMB2  ibias_ota2 iref vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

*--- wire loads -----------------------------------------------------------------
CW1   iref       vss  5f
CW2   ibias_ota1 vss  5f
CW3   ibias_ota2 vss  5f

.ends bias
