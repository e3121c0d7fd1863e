int1_loop stability of the first integrator in its integrating phase
*-------------------------------------------------------------------------------
* int1_loop.sp  first-integrator loop gain, differential and common mode
*-------------------------------------------------------------------------------

*--- supply, reference current, common-mode references ------------------------
vdd      vdd      0        {vdd}
iref     iref     0        5u
rref     iref     0        10meg
cref     iref     0        1p
xbias    iref     ibias1   ibias2   vdd      0        bias
rin1     vdd      vcm_in   150k
rin2     vcm_in   0        50k
cin      vcm_in   0        10p
rout1    vdd      vcm_out  100k
rout2    vcm_out  0        100k
cout     vcm_out  0        10p

*--- front-end stand-in -------------------------------------------------------
* 1/gm of a 4 uA npn and the front end's decoupling
vbl      bls      0        0.59
rbl      bls      vbe_l    6.5k
cbl      vbe_l    0        6p
vbh      bhs      0        0.64
rbh      bhs      vbe_h    6.5k
cbh      vbe_h    0        48p

*--- static integrating-phase levels ------------------------------------------
rp1      p1       0        1k
rp1b     p1b      vdd      1k
rp1d     p1d      0        1k
rp1db    p1db     vdd      1k
rp2      p2       vdd      1k
rp2b     p2b      0        1k
rp2d     p2d      vdd      1k
rp2db    p2db     0        1k
rrst     rst      0        1k
vswap    swaps    0        0
rswap    swaps    swap     1k
vbs      bss      0        0
rbs      bss      bs       1k
vbsb     bsbs     0        {vdd}
rbsb     bsbs     bs_b     1k

*--- first integrator, loop broken at the OTA outputs -------------------------
xsw      vbe_l vbe_h dip din dop don vip vin vop von sump sumn v1p v1n p1 p1b p1d
+        p1db p2 p2b p2d p2db bs bs_b swap swq swqb rst vcm_in vdd 0 int1_switches
xcap     dip dop din don vip vop vin von sump sumn v1p v1n 0 int1_caps
xota1    sump     sumn     oap      oan      cmfb1    vbias1   ibias1   vdd      0   ota
xcmfb1   v1p      v1n      cmfb1    vcm_out  vbias1   p1       p1b      p2       p2b vdd 0 cmfb

*--- wiring between the drawn leaves -------------------------------------------
* From the hierarchical extraction of the drawn core (make layout). Its
* negative capacitances to vss undo the leaves' own ground capacitance where
* the core's wiring covers them.
.include build/layout/int1_wiring.spice
xwire    vbe_l vbe_h v1p v1n p1 p1b p1d p1db p2 p2b p2d p2db bs bs_b swap swq swqb
+        rst vcm_in vcm_out ibias1 vdd 0 dip din dop don vip vin vop von sump sumn
+        cmfb1 vbias1 int1_wiring

*--- loop-gain probes ---------------------------------------------------------
* Series voltage and shunt current injection in turn, with equal or opposite
* signs on the two sides, combine to the loop gain of the differential or the
* common-mode loop: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti).
vinjp    v1p      oap      dc 0 ac 0
vinjn    v1n      oan      dc 0 ac 0
iinjp    0        v1p      dc 0 ac 0
iinjn    0        v1n      dc 0 ac 0

*--- second integrator as load ------------------------------------------------
xnet2    v1p v1n sum2p sum2n v2p v2n cmpp cmpn p1 p1b p1d p1db p2 p2b p2d p2db
+        rst vcm_in vcm_out vdd 0 int2_network
xota2    sum2p    sum2n    v2p      v2n      cmfb2    vbias2   ibias2   vdd      0   ota
xcmfb2   v2p      v2n      cmfb2    vcm_out  vbias2   p1       p1b      p2       p2b vdd 0 cmfb
* comparator input
ccmpp    cmpp     0        10f
ccmpn    cmpn     0        10f

*--- DC measurement aids -------------------------------------------------------
* Summing nodes, comparator inputs and CMFB sense capacitors float in this
* static phase. Resistors of 0.1 to 2 Gohm set their DC levels, decades
* below the band of interest. vshift1 and vshift2 hold each cmfb node at the level the
* refresh would store, Voc - (vcm_out - vbias_cm).
rdc1p    vcm_in   sump     100meg
rdc1n    vcm_in   sumn     100meg
rfb1p    v1n      sump     2g
rfb1n    v1p      sumn     2g
rcm1p    v1p      cs1      200meg
rcm1n    v1n      cs1      200meg
vshift1  cs1      cmfb1    0.3
rdc2p    vcm_in   sum2p    100meg
rdc2n    vcm_in   sum2n    100meg
rfb2p    v2n      sum2p    2g
rfb2n    v2p      sum2n    2g
rcm2p    v2p      cs2      200meg
rcm2n    v2n      cs2      200meg
vshift2  cs2      cmfb2    0.3
rcmpp    vcm_out  cmpp     1g
rcmpn    vcm_out  cmpn     1g

.control
set num_threads=1
save vdd v1p v1n oap oan sump sumn v2p v2n swq vcm_out vbias1 vbias2 vinjp#branch vinjn#branch

*--- operating point and CMFB reference levels ---------------------------------
op
let shift1 = v(vcm_out) - v(vbias1)
let shift2 = v(vcm_out) - v(vbias2)
alter vshift1 dc = $&shift1
alter vshift2 dc = $&shift2
set vddv = "$&v(vdd)"

set pmd = 360
set pmc = 360
set ugf = 1e12
set fail = 0
foreach bsv 0 1
  if $bsv = 0
    alter vbs dc = 0
    alter vbsb dc = $vddv
  else
    alter vbs dc = $vddv
    alter vbsb dc = 0
  end
  * The swap latch holds in this phase and may settle in either state, both
  * valid. The operating point can also land on its metastable point, so it
  * is solved again with the other swap level before a midpoint is rejected.
  op
  if (v(swq) > 0.1) & (v(swq) < $vddv - 0.1)
    alter vswap dc = $vddv
    op
  end
  let voc1 = (v(v1p) + v(v1n))/2
  let vod1 = v(v1p) - v(v1n)
  let voc2 = (v(v2p) + v(v2n))/2
  let vsum = (v(sump) + v(sumn))/2
  echo "info: bs $bsv voc1 $&voc1 vod1 $&vod1 voc2 $&voc2 vsum $&vsum swq $&v(swq)"
  if (abs(voc1 - v(vcm_out)) > 0.06) | (abs(vod1) > 0.1) | (abs(voc2 - v(vcm_out)) > 0.06) | ((v(swq) > 0.1) & (v(swq) < $vddv - 0.1)) | (abs(vsum - 0.3*$vddv/1.2) > 0.06)
    set fail = 1
  end

  *--- differential: voltage then current injection ------------------------------
  alter @vinjp[acmag] = 1
  alter @vinjn[acmag] = 1
  alter @vinjn[acphase] = 180
  ac dec 20 1k 1g
  let tv = -(v(oap) - v(oan))/(v(v1p) - v(v1n))
  set vrun = $curplot
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = 1
  alter @iinjn[acphase] = 180
  ac dec 20 1k 1g
  let ifwd = -(i(vinjp) - i(vinjn))
  let ti = -ifwd/(2 + ifwd)
  let tv = {$vrun}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  * With the loop closed the summing nodes follow the outputs through the
  * network, so out/sum is 1/beta, and the OTA's own unity-gain frequency under
  * this load is the crossover times 1/beta.
  let invbeta = mag((v(oap) - v(oan))/(v(sump) - v(sumn)))
  * last unity crossing, interpolated
  let n = length(tdb)
  let k = n - 1
  let fc = -1
  let phc = 0
  let ib = 0
  let fr = real(frequency)
  while k > 0
    if (tdb[k-1] >= 0) & (tdb[k] < 0)
      let x = tdb[k-1]/(tdb[k-1] - tdb[k])
      let fc = fr[k-1]*exp(x*ln(fr[k]/fr[k-1]))
      let phc = tph[k-1] + x*(tph[k] - tph[k-1])
      let ib = invbeta[k-1] + x*(invbeta[k] - invbeta[k-1])
      let k = 0
    end
    let k = k - 1
  end
  if (fc < 0) | (ib < 1)
    set fail = 1
  end
  let fu = fc*ib
  let pm = 180 + phc
  echo "info: bs $bsv differential crossover $&fc Hz, margin $&pm deg, OTA unity gain $&fu Hz"
  if pm < $pmd
    set pmd = "$&pm"
  end
  if fu < $ugf
    set ugf = "$&fu"
  end
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
  alter @iinjn[acphase] = 0

  *--- common mode: voltage then current injection -------------------------------
  alter @vinjp[acmag] = 1
  alter @vinjn[acmag] = 1
  alter @vinjn[acphase] = 0
  ac dec 20 1k 1g
  let tv = -(v(oap) + v(oan))/(v(v1p) + v(v1n))
  set vrun = $curplot
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = 1
  ac dec 20 1k 1g
  let ifwd = -(i(vinjp) + i(vinjn))
  let ti = -ifwd/(2 + ifwd)
  let tv = {$vrun}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let n = length(tdb)
  let k = n - 1
  let fc = -1
  let phc = 0
  let fr = real(frequency)
  while k > 0
    if (tdb[k-1] >= 0) & (tdb[k] < 0)
      let x = tdb[k-1]/(tdb[k-1] - tdb[k])
      let fc = fr[k-1]*exp(x*ln(fr[k]/fr[k-1]))
      let phc = tph[k-1] + x*(tph[k] - tph[k-1])
      let k = 0
    end
    let k = k - 1
  end
  if fc < 0
    set fail = 1
  end
  let pm = 180 + phc
  echo "info: bs $bsv common-mode crossover $&fc Hz, margin $&pm deg"
  if pm < $pmc
    set pmc = "$&pm"
  end
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0

  * each ac solves its own operating point, so the latch is checked again
  op
  if (v(swq) > 0.1) & (v(swq) < $vddv - 0.1)
    set fail = 1
  end
end

*--- figures ---------------------------------------------------------------------
let ugfmhz = $ugf/1e6
if $fail = 0
  echo "pm_diff_deg = $pmd"
  echo "pm_cm_deg = $pmc"
  echo "ugf_mhz = $&ugfmhz"
else
  echo "error: operating point or measurement out of range"
end
.endc

.end
