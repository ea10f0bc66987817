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

* start: 0.3 pC into core a's tank from the operating point, as in the coverage bench
ikick xdut.an xdut.ap pwl(0 0 10p 3m 110p 3m 120p 0)
.options klu

.control
set num_threads=1
let vnom = @vdd[dc]
let dv = 0.09
let f = vector(4)
* f[0], f[1]: low band at vdd - dv, vdd + dv; f[2], f[3]: high band
let run = 0
while run < 4
  * a fresh circuit and bound for each transient, as in the coverage bench
  reset
  save xdut.ap xdut.an
  stop after 5000
  let band = floor(run/2)
  let vsup = vnom + dv*(2*(run - 2*band) - 1)
  alter vdd dc = vsup
  alter ven dc = vsup
  alter vc4 dc = vsup
  alter vev dc = vsup*(1 - band)
  alter vod dc = vsup*band

  * 5 ps steps and the count of the coverage bench, rising crossings 13 to 23
  tran 5p 16n 0 5p
  let points = length(time)
  let reached = time[points - 1]
  if reached < 15.999e-9
    echo "pushing: band $&band, vdd $&vsup: the transient stopped at $&reached s after $&points time points"
    quit 1
  end
  let vdiff = v(xdut.ap) - v(xdut.an)
  let t1 = 0
  let t2 = 0
  let t3 = 0
  meas tran t1 when vdiff=0 rise=13
  meas tran t2 when vdiff=0 rise=18
  meas tran t3 when vdiff=0 rise=23
  if t1 <= 0 | t2 <= t1 | t3 <= t2
    echo "pushing: frequency measure failed at band $&band, vdd $&vsup"
    quit 1
  end
  let drift_pct = 100*((t3 - t2)/(t2 - t1) - 1)
  if abs(drift_pct) > 0.02
    echo "pushing: band $&band, vdd $&vsup not settled: halves $&drift_pct % apart in period"
    quit 1
  end
  let f[run] = 10/(t3 - t1)/1e6
  let fr = f[run]
  echo "pushing: band $&band vdd $&vsup: $&fr MHz over 10 cycles from $&t1 s, halves $&drift_pct % apart in period"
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
