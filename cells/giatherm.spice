*-------------------------------------------------------------------------------
* giatherm.spice  whole temperature-sensor modulator
*-------------------------------------------------------------------------------
* Needs cells/int1_core.spice and cells/int2.spice beside it in the deck.

.subckt giatherm vdd vss iref clk rst swap trim4 trim3 trim2 trim1 trim0 bs bs_b

xbias iref ibias1 ibias2 vdd vss bias
xfe   iref trim4 trim3 trim2 trim1 trim0 swq swqb vbe_l vbe_h vdd vss front_end
xvcm  vcm_in vcm_out vdd vss vcm_gen
xpg   clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd vss phase_gen
xi1   vbe_l vbe_h v1p v1n p1 p1b p1d p1db p2 p2b p2d p2db bs bs_b swap swq swqb
+     rst vcm_in vcm_out ibias1 vdd vss int1_core
xi2   v1p v1n v2p v2n cmpp cmpn p1 p1b p1d p1db p2 p2b p2d p2db rst vcm_in
+     vcm_out ibias2 vdd vss int2
xcmp  cmpp cmpn strobe rst swq bs bs_b vdd vss comparator

.ends giatherm
