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

*--- gate decoupling -----------------------------------------------------------
* Every mirror here and the front end's copy (xs0) take their gate from iref,
* so their gate-source voltage must hold through a supply step. The reference
* line holds its capacitance to vss (2 pF in the ripple bench), and without
* this capacitor the gate stayed where the line held it while vdd stepped: a
* 50 mV step moved the gate-source voltage by 17 mV, back within 1 mV after
* 120 ns, and with it the OTA bias and, through the trim chain, the front
* end's master gate (doc/failures.rst 7.3). 10 pF of MIM from iref to vdd (two
* 57.7 um squares) beside about 0.5 pF of gate and the line's Cline to vss
* leave Cline / (Cline + 10.5 pF) of a step on the gate-source voltage, 16 %
* for a 2 pF line, which the five diodes (about 35 uS at 5 uA) take back with
* a time constant of about 0.35 us. The cost is start-up: the sink pulls the
* capacitor down by one gate-source voltage (0.6 V, 6 pC) before the mirrors
* conduct, about 1.2 us at 5 uA. The line's charge still comes through the
* diodes, and a line of 5 pF leaves the ripple row at its limit
* (doc/failures.rst 7.6).
XCD1  iref       vdd  cap_cmim w=57.7u l=57.7u
XCD2  iref       vdd  cap_cmim w=57.7u l=57.7u

*--- wire loads -----------------------------------------------------------------
CW1   iref       vss  5f
CW2   ibias_ota1 vss  5f
CW3   ibias_ota2 vss  5f

.ends bias
