front-end VBE and dVBE over temperature at trim code 16
*-------------------------------------------------------------------------------
* fe_sweep.sp  front-end temperature sweep for the scaling fit
*-------------------------------------------------------------------------------
* scripts/fit_scaling.tcl adds the model, supply and cell lines after the title.

*--- supply and reference ------------------------------------------------------
vdd     vdd      0        {vdd}
iref    iref_src 0        5u
rsrc    iref_src 0        20meg
rser    iref     iref_src 1k

*--- bias ----------------------------------------------------------------------
xbias   iref     ibias1   ibias2   vdd      0        bias

* OTA bias inputs, NMOS diodes like those of the OTA
xload1  ibias1   ibias1   0        0        sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xload2  ibias2   ibias2   0        0        sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u

*--- static controls -----------------------------------------------------------
* code 16, swap low
rt4     trim4    vdd      1k
rt3     trim3    0        1k
rt2     trim2    0        1k
rt1     trim1    0        1k
rt0     trim0    0        1k
rsw     swap     0        1k
rswb    swap_b   vdd      1k

*--- front end -----------------------------------------------------------------
xfe     iref     trim4    trim3    trim2    trim1    trim0    swap     swap_b
+       vbe_l    vbe_h    vdd      0        front_end

.control
set num_threads=1
dc temp -40 85 5
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata fe_sweep.data v(vbe_l) v(vbe_h)
.endc

.end
