ota_ac open-loop gain and offset of the OTA with its CMFB
*-------------------------------------------------------------------------------
* ota_ac.sp  OTA open-loop DC gain and input offset
*-------------------------------------------------------------------------------

*--- supply and references ------------------------------------------------------
vdd      vdd      0        {vdd}
rin1     vdd      vcm_in   300k
rin2     vcm_in   0        100k
cin      vcm_in   0        10p
rout1    vdd      vcm_out  200k
rout2    vcm_out  0        200k
cout     vcm_out  0        10p

*--- bias block and reference current ------------------------------------------
vbiasm   vdd      vdd_bias 0
xbias    iref     ibias1   ibias2   vdd_bias 0        bias
iref     iref     0        5u
rref     iref     0        10meg
cref     iref     0        1p
* second integrator's OTA bias diode as the load of ibias_ota2
xload2   ibias2   ibias2   0        0        sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

*--- clock levels, CMFB held in its integrating-phase state --------------------
rp1      p1       0        1k
rp1b     p1b      vdd      1k
rp2      p2       vdd      1k
rp2b     p2b      0        1k

*--- device under test ---------------------------------------------------------
votam    vdd      vdd_ota  0
xota     inp      inn      outp     outn     cmfb     vbias_cm ibias1   vdd_ota  0   ota
xcmfb    outp     outn     cmfb     vcm_out  vbias_cm p1       p1b      p2       p2b vdd_ota 0 cmfb
cloadp   outp     0        1.3p
cloadn   outn     0        1.3p

*--- input drive ---------------------------------------------------------------
vacp     drivep   0        dc 0 ac 0.5
vacn     driven   0        dc 0 ac 0.5 180
cbigp    drivep   inp      1u
cbign    driven   inn      1u
rdcp     vcm_in   inp      100meg
rdcn     vcm_in   inn      100meg

*--- measurement aids ----------------------------------------------------------
* The inputs get their DC level from vcm_in and a slow cross-coupled feedback
* path (corner far below 1 Hz), so an offset cannot rail the outputs.
rfbp     outn     inp      2g
rfbn     outp     inn      2g
* The sense capacitors float at DC. Two 1 Gohm resistors and vshift give the
* cmfb node the DC level the refresh would store, Voc - (vcm_out - vbias_cm).
rcmp     outp     cmsense  1g
rcmn     outn     cmsense  1g
vshift   cmsense  cmfb     0.3

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(cmfb) v(vcm_out) v(vbias_cm) v(vcm_in) i(vbiasm) i(votam)

*--- operating point, twice to set vshift --------------------------------------
op
let shift = v(vcm_out) - v(vbias_cm)
alter vshift dc = $&shift
op
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn))/2
let cmerr = abs(voc - v(vcm_out))
let vicm = (v(inp) + v(inn))/2
set vid_op = "$&vid"
set vod_op = "$&vod"
set voc_op = "$&voc"
set cmerr_op = "$&cmerr"
let iota = 1e6*i(votam)
let ibias = 1e6*i(vbiasm)
set iota_op = "$&iota"
set ibias_op = "$&ibias"
echo "info: voc $&voc vicm $&vicm cmfb $&v(cmfb) vbias_cm $&v(vbias_cm)"

*--- open-loop gain at 10 Hz ----------------------------------------------------
ac dec 5 10 1k
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gdb = db(gain)
let a0db = gdb[0]
let a0 = mag(gain[0])

*--- report only from a sane operating point -----------------------------------
let vos = $vod_op/a0 - $vid_op
let vosmv = 1000*vos
let cmerr = $cmerr_op
let vod = $vod_op
if (cmerr < 0.05) & (abs(vod) < 0.2) & (a0db > 0)
  echo "dc_gain_db = $&a0db"
  echo "vos_mv = $&vosmv"
  echo "ota_idd_ua = $iota_op"
  echo "bias_idd_ua = $ibias_op"
else
  echo "error: operating point out of range, voc $voc_op vod $vod_op"
end
.endc

.end
