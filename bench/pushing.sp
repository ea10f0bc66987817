pushing: supply pushing of each band at code 16, whole analog top
.include spice/vinmode.sp

* the supply is stepped 90 mV either side of the corner's vdd; the enable and
* the logic outputs follow it, as they come from the same rail
vdd vdd 0 {vdd}
ven enp 0 {vdd}
ren enp en 1k

* the whole analog top, loaded as in the coverage bench
xdut vdd 0 en even_on odd_on b4 b3 b2 b1 b0 lo_p lo_n pre vinmode
xloadp lo_p 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xloadn lo_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
rpre pre pre_in 1k
cpre pre_in 0 5f

* logic outputs through 1 kohm; code 16
vev ev 0 0
vod od 0 0
rev ev even_on 1k
rod od odd_on 1k
vc4 c4 0 {vdd}
rc4 c4 b4 1k
rb3 b3 0 1k
rb2 b2 0 1k
rb1 b1 0 1k
rb0 b0 0 1k

* start near full amplitude; the closed pair sets core b
.ic v(xdut.ap)=0.95 v(xdut.an)=0.35
.options klu

.control
set num_threads=1
save xdut.ap xdut.an
let vnom = @vdd[dc]
let dv = 0.09
let f = vector(4)
* f[0], f[1]: low band at vdd - dv, vdd + dv; f[2], f[3]: high band
let run = 0
while run < 4
  let band = floor(run/2)
  let vsup = vnom + dv*(2*(run - 2*band) - 1)
  alter vdd dc = vsup
  alter ven dc = vsup
  alter vc4 dc = vsup
  alter vev dc = vsup*(1 - band)
  alter vod dc = vsup*band
  * 5 ps steps, as in the coverage bench. the envelope moves to the new supply's
  * amplitude within about 6 ns (tt); whole cycles from 8 ns read within 0.2 MHz
  * of the settled frequency, and 2.5 ps steps move the slope by under 1%.
  * 10 cycles in the low band and 14 in the high band end before 16 ns down to
  * 1.45 and 2.0 ghz
  tran 5p 16n 0
  let cycles = 10 + 4*band
  let vdiff = v(xdut.ap) - v(xdut.an)
  let t1 = -1
  let t2 = -1
  meas tran t1 when vdiff=0 rise=1 td=8n
  if band = 0
    meas tran t2 when vdiff=0 rise=11 td=8n
  else
    meas tran t2 when vdiff=0 rise=15 td=8n
  end
  if t1 < 8n | t2 <= t1
    echo "pushing: frequency measure failed at band $&band, vdd $&vsup"
    quit 1
  end
  let f[run] = cycles/(t2 - t1)/1e6
  let fr = f[run]
  echo "pushing: band $&band vdd $&vsup: $&fr MHz over $&cycles cycles from $&t1 s"
  destroy all
  let run = run + 1
end
let low_lo_mhz = f[0]
let low_hi_mhz = f[1]
let high_lo_mhz = f[2]
let high_hi_mhz = f[3]
let low_mhz_per_v = (f[1] - f[0])/(2*dv)
let high_mhz_per_v = (f[3] - f[2])/(2*dv)
echo "low_vlow_mhz = $&low_lo_mhz"
echo "low_vhigh_mhz = $&low_hi_mhz"
echo "high_vlow_mhz = $&high_lo_mhz"
echo "high_vhigh_mhz = $&high_hi_mhz"
echo "low_mhz_per_v = $&low_mhz_per_v"
echo "high_mhz_per_v = $&high_mhz_per_v"
.endc
.end
