int2_loop stability of the second integrator in its integrating phase
*-------------------------------------------------------------------------------
* int2_loop.sp  second-integrator loop gain, differential and common mode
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
* first integrator's OTA bias diode as the load of ibias_ota1
xload1   ibias1   ibias1   0        0        sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

*--- first-integrator outputs -------------------------------------------------
* closed-loop output resistance of the first integrator in this phase
r1p      vcm_out  v1p      5k
r1n      vcm_out  v1n      5k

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

*--- second integrator, loop broken at the OTA outputs ------------------------
xnet2    v1p v1n sum2p sum2n v2p v2n cmpp cmpn p1 p1b p1d p1db p2 p2b p2d p2db
+        rst vcm_in vcm_out vdd 0 int2_network
xota2    sum2p    sum2n    oap      oan      cmfb2    vbias2   ibias2   vdd      0   ota
xcmfb2   v2p      v2n      cmfb2    vcm_out  vbias2   p1       p1b      p2       p2b vdd 0 cmfb
* comparator input
ccmpp    cmpp     0        10f
ccmpn    cmpn     0        10f

*--- loop-gain probes ---------------------------------------------------------
* Series voltage and shunt current injection in turn, with equal or opposite
* signs on the two sides, combine to the loop gain of the differential or the
* common-mode loop: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti).
vinjp    v2p      oap      dc 0 ac 0
vinjn    v2n      oan      dc 0 ac 0
iinjp    0        v2p      dc 0 ac 0
iinjn    0        v2n      dc 0 ac 0

*--- DC measurement aids -------------------------------------------------------
* Summing nodes, comparator inputs and CMFB sense capacitors float in this
* static phase. Resistors of 0.1 to 2 Gohm set their DC levels, decades
* below the band of interest. vshift2 holds the cmfb node at the level the refresh
* would store, Voc - (vcm_out - vbias_cm).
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
save vdd oap oan sum2p sum2n v2p v2n vcm_out vbias2 vinjp#branch vinjn#branch

*--- operating point and CMFB reference levels ---------------------------------
op
let shift2 = v(vcm_out) - v(vbias2)
alter vshift2 dc = $&shift2
set vddv = "$&v(vdd)"

set fail = 0

*--- operating point with the CMFB reference applied -----------------------------
op
let voc2 = (v(v2p) + v(v2n))/2
let vod2 = v(v2p) - v(v2n)
let vsum = (v(sum2p) + v(sum2n))/2
echo "info: voc2 $&voc2 vod2 $&vod2 vsum $&vsum"
if (abs(voc2 - v(vcm_out)) > 0.06) | (abs(vod2) > 0.1) | (abs(vsum - 0.3*$vddv/1.2) > 0.06)
  set fail = 1
end

*--- differential: voltage then current injection --------------------------------
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 180
ac dec 20 1k 1g
let tv = -(v(oap) - v(oan))/(v(v2p) - v(v2n))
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
let invbeta = mag((v(oap) - v(oan))/(v(sum2p) - v(sum2n)))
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
echo "info: differential crossover $&fc Hz, margin $&pm deg, OTA unity gain $&fu Hz"
set pmd = "$&pm"
set ugf = "$&fu"
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @iinjn[acphase] = 0

*--- common mode: voltage then current injection ---------------------------------
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 0
ac dec 20 1k 1g
let tv = -(v(oap) + v(oan))/(v(v2p) + v(v2n))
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
echo "info: common-mode crossover $&fc Hz, margin $&pm deg"
set pmc = "$&pm"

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
