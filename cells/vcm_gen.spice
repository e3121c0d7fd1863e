*-------------------------------------------------------------------------------
* vcm_gen.spice  common-mode references at vdd/4 and vdd/2
*-------------------------------------------------------------------------------
.subckt vcm_gen vcm_in vcm_out vdd vss

*--- divider --------------------------------------------------------------------
* Four equal rhigh units of about 123 kohm draw 2.4 uA at 1.2 V and 27 C.
* Equal units track each other over process and temperature, so the taps stay
* at vdd/2 and vdd/4 whatever the sheet resistance.
xru1    vdd      mid      vss      rhigh w=0.5u l=38u
xru2    mid      vcm_out  vss      rhigh w=0.5u l=38u
xru3    vcm_out  vcm_in   vss      rhigh w=0.5u l=38u
xru4    vcm_in   vss      vss      rhigh w=0.5u l=38u

*--- decoupling -----------------------------------------------------------------
* vcm_in takes the OTA-side plate charge of both integrators every cycle,
* 4 pF against a 92 kohm source. vcm_out only refreshes the CMFB, 2 pF.
xci1    vcm_in   vss      cap_cmim w=26u l=26u
xci2    vcm_in   vss      cap_cmim w=26u l=26u
xci3    vcm_in   vss      cap_cmim w=26u l=26u
xci4    vcm_in   vss      cap_cmim w=26u l=26u
xco1    vcm_out  vss      cap_cmim w=26u l=26u
xco2    vcm_out  vss      cap_cmim w=26u l=26u

*--- wire ------------------------------------------------------------------------
cwm     mid      vss      2f
.ends vcm_gen
