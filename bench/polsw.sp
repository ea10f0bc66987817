polsw: on-resistance of the four transmission gates against node voltage
.include spice/vinmode_polsw.sp
* ap and an sit 10 mv above bp and bn, all swept together; each core-a source then
* carries one closed gate's current (plus an open gate's leakage, under a na)

.param dv=10m ; small differential, about 0.5 ma through 20 ohm

vsupply vdd 0 {vdd}
vnode node 0 0
eap ap node node 0 0
ean an node node 0 0
vap ap_s ap {dv/2}
van an_s an {dv/2}
vbp bp node {-dv/2}
vbn bn node {-dv/2}
rap_w ap_s ap_t 1m ; wire
ran_w an_s an_t 1m

* pair's gate from vdd through 1 kohm
vev ev 0 0
vod od 0 0
rev ev even_on 1k
rod od odd_on 1k

xpol ap_t an_t bp bn even_on odd_on vdd 0 vinmode_polsw

.control
set num_threads=1
let vsup = @vsupply[dc]
let ron_max_ohm = 0
let ron_mid_ohm = 0
let dv = 10m
foreach pair 0 1
  if $pair = 0
    alter vev dc = vsup
    alter vod dc = 0
  else
    alter vev dc = 0
    alter vod dc = vsup
  end
  dc vnode 0 1.2 0.01
  * gates ap-bp and an-bn (in phase), ap-bn and an-bp (antiphase)
  let ra = dv/abs(i(vap))
  let rn = dv/abs(i(van))
  let vn = v(node)
  let mid = (vn ge 0.55) & (vn le 0.75)
  if vecmax(ra) > ron_max_ohm
    let ron_max_ohm = vecmax(ra)
  end
  if vecmax(rn) > ron_max_ohm
    let ron_max_ohm = vecmax(rn)
  end
  if vecmax(ra*mid) > ron_mid_ohm
    let ron_mid_ohm = vecmax(ra*mid)
  end
  if vecmax(rn*mid) > ron_mid_ohm
    let ron_mid_ohm = vecmax(rn*mid)
  end
  let r0a = ra[0]
  let r0n = rn[0]
  let r60a = ra[60]
  let r60n = rn[60]
  let r120a = ra[120]
  let r120n = rn[120]
  let vworst = vecmax(vn*(ra ge vecmax(ra)))
  echo "pair $pair ohm at 0, 0.6, 1.2 v: $&r0a $&r0n, $&r60a $&r60n, $&r120a $&r120n; worst at $&vworst v"
  destroy all
end
if ron_max_ohm <= 0 | ron_mid_ohm <= 0
  echo "polsw: sweep failed"
  quit 1
end
* worst over the four gates: from 0 to 1.2 v, and over the rest window 0.55 to 0.75 v
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_mid_ohm = $&ron_mid_ohm"
.endc
.end
