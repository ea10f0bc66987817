buffer: middlebrook loop gain of the self-biased stages of vinmode_lobuf
* three copies of the buffer, each with one stage's feedback loop opened at
* its resistor; everything else is wired as in vinmode_lobuf
vdd vdd 0 {vdd}
ven en 0 {vdd}

* tank: both sides at rest through 60 ohm
vtp tp 0 dc 0.6
vtn tn 0 dc 0.6
rtp tp inp 60
rtn tn inn 60

* divider input load on the lo pins
.subckt lo_load outp outn
xlp outp 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xln outn 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
.ends

* the closed buffer alongside, as instantiated in the IP
xb inp inn op0 on0 en vdd 0 vinmode_lobuf
xl0 op0 on0 lo_load

* stage 1 opened
xr1 en enb1 vdd vdrv1 vlo1 0 vinmode_lobuf_rails
xsp1 inp on1 a11 f11 a12 a12 a13 a13 enb1 vdd vdrv1 vlo1 0 vinmode_lobuf_side
xsn1 inn op1 b11 b11 b12 b12 b13 b13 enb1 vdd vdrv1 vlo1 0 vinmode_lobuf_side
xl1 op1 on1 lo_load
vi1 f11 a11 dc 0 ac 1
ii1 0 a11 dc 0 ac 0

* stage 2 opened
xr2 en enb2 vdd vdrv2 vlo2 0 vinmode_lobuf_rails
xsp2 inp on2 a21 a21 a22 f22 a23 a23 enb2 vdd vdrv2 vlo2 0 vinmode_lobuf_side
xsn2 inn op2 b21 b21 b22 b22 b23 b23 enb2 vdd vdrv2 vlo2 0 vinmode_lobuf_side
xl2 op2 on2 lo_load
vi2 f22 a22 dc 0 ac 1
ii2 0 a22 dc 0 ac 0

* stage 3 opened
xr3 en enb3 vdd vdrv3 vlo3 0 vinmode_lobuf_rails
xsp3 inp on3 a31 a31 a32 a32 a33 f33 enb3 vdd vdrv3 vlo3 0 vinmode_lobuf_side
xsn3 inn op3 b31 b31 b32 b32 b33 b33 enb3 vdd vdrv3 vlo3 0 vinmode_lobuf_side
xl3 op3 on3 lo_load
vi3 f33 a33 dc 0 ac 1
ii3 0 a33 dc 0 ac 0

.control
set num_threads=1
* voltage injection
ac dec 40 1e4 1e11
let tv1 = -v(a11)/v(f11)
let tv2 = -v(a22)/v(f22)
let tv3 = -v(a33)/v(f33)
* current injection
alter vi1 acmag=0
alter vi2 acmag=0
alter vi3 acmag=0
alter ii1 acmag=1
alter ii2 acmag=1
alter ii3 acmag=1
ac dec 40 1e4 1e11
let ti1 = -(1 + i(vi1))/i(vi1)
let ti2 = -(1 + i(vi2))/i(vi2)
let ti3 = -(1 + i(vi3))/i(vi3)

* loop gain t = (tv ti - 1)/(tv + ti + 2); phase margin at every 0 db crossing
let f = real(frequency)
let n = length(f)
let fa = f[0,n-2]
let fb = f[1,n-1]
let pm = 1000
let ugf = 0
let dcg = 1000
let crossings = 0
foreach k 1 2 3
  let t = (ac1.tv$k*ti$k - 1)/(ac1.tv$k + ti$k + 2)
  let g = db(t)
  let p = 180/pi*cph(t)
  let ga = g[0,n-2]
  let gb = g[1,n-1]
  let m = (ga ge 0) ne (gb ge 0)
  let w = ga/(ga - gb + (1 - m))
  let fc = fa*exp(w*ln(fb/fa))
  let pc = p[0,n-2] + w*(p[1,n-1] - p[0,n-2])
  let margin = m*(180 + pc) + (1 - m)*1000
  let worst = vecmin(margin)
  let count = mean(m)*length(m)
  let low = g[0]
  let crossings = crossings + (count gt 0)
  echo "stage $k: loop gain $&low db at 10 khz, worst phase margin $&worst deg at $&count crossings"
  if worst lt pm
    let pm = worst
    let sel = m*(margin eq worst)
    let ugf = mean(sel*fc)/mean(sel)/1e6
  end
  if low lt dcg
    let dcg = low
  end
end
if crossings eq 3
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf"
  echo "dc_loop_gain_db = $&dcg"
else
  echo "buffer: a loop gain does not cross 0 db in the swept band, no phase margin"
end
.endc
.end
