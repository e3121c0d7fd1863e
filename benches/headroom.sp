headroom of the front-end 8x mirror output at trim code 31
*-------------------------------------------------------------------------------
* headroom.sp  front-end 8x mirror output headroom
*-------------------------------------------------------------------------------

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
* code 31 and swap low, so the 8x current flows in npn group b
rt4     trim4    vdd      1k
rt3     trim3    vdd      1k
rt2     trim2    vdd      1k
rt1     trim1    vdd      1k
rt0     trim0    vdd      1k
rsw     swap     0        1k
rswb    swap_b   vdd      1k

*--- front end -----------------------------------------------------------------
xfe     iref     trim4    trim3    trim2    trim1    trim0    swap     swap_b
+       vbe_l    vbe_h    vdd      0        front_end

* first-integrator sampling capacitors
cs_h    vbe_h    0        0.5p
cs_l    vbe_l    0        0.55p

.control
set num_threads=1
op

* a failed operating point shows as a current mismatch or an odd VBE
let vbe_op = v(vbe_h)
let dvbe_op = v(vbe_h) - v(vbe_l)
let v_op = v(xfe.out_h)
let i_op = @n.xfe.xmht.nsg13_lv_pmos[ids]
let sense = abs(v(xfe.npn_b) - v(vbe_h))
if (vbe_op < 0.3) | (vbe_op > 0.95) | (dvbe_op < 0.03) | (dvbe_op > 0.08) | (sense > 1e-3) | (i_op < 5e-6)
  echo "headroom: operating point not valid"
  quit
end
let vbe_mv = 1000 * vbe_op
let i_ua = 1e6 * i_op
set vbe_mv = "$&vbe_mv"
set i_ua = "$&i_ua"
set v_op = "$&v_op"
set i_op = "$&i_op"
set v_last = "$&v_op"
set i_last = "$&i_op"

* Scale down the saturation current of the 8x npn group step by step. This
* raises the 8x output with the npn still in place and leaves the mirror alone.
* The names are those of front_end, group b carrying 8x with swap low.
let area1 = @q.xfe.xqb1.qnpn13g2[area]
let area2 = @q.xfe.xqb2.qnpn13g2[area]
let area3 = @q.xfe.xqb3.qnpn13g2[area]
let area4 = @q.xfe.xqb4.qnpn13g2[area]
set area1 = "$&area1"
set area2 = "$&area2"
set area3 = "$&area3"
set area4 = "$&area4"
set factor = 1
set found = 0
set broken = 0
repeat 200
  let factor = $factor * 0.891251
  set factor = "$&factor"
  let area = $area1 * $factor
  alter @q.xfe.xqb1.qnpn13g2[area] = $&area
  let area = $area2 * $factor
  alter @q.xfe.xqb2.qnpn13g2[area] = $&area
  let area = $area3 * $factor
  alter @q.xfe.xqb3.qnpn13g2[area] = $&area
  let area = $area4 * $factor
  alter @q.xfe.xqb4.qnpn13g2[area] = $&area
  op
  let v_now = v(xfe.out_h)
  let i_now = @n.xfe.xmht.nsg13_lv_pmos[ids]
  let target = 0.99 * $i_op
  if v_now < $v_last
    set broken = 1
    break
  end
  if i_now < target
    let v_cross = $v_last + (v_now - $v_last) * ($i_last - target) / ($i_last - i_now)
    let headroom_mv = 1000 * (v_cross - $v_op)
    set headroom = "$&headroom_mv"
    set found = 1
    break
  end
  set v_last = "$&v_now"
  set i_last = "$&i_now"
end

if $broken = 1
  echo "headroom: the 8x output fell as the npn weakened"
  quit
end
if $found = 0
  echo "headroom: 8x current never fell by 1 %"
  quit
end
echo "vbe_h_mv = $vbe_mv"
echo "i_8x_ua = $i_ua"
echo "headroom_mv = $headroom"
.endc

.end
