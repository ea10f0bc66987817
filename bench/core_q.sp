core_q: differential capacitance and q of the drawn core's tank, code 31, each band
* the pairs rest off (tank at 0 v through 1 gohm), so the core is passive and its
* loss is the banks', switches' and wiring's own
vdd vdd 0 {vdd}

* logic outputs through 1 kohm: code 31, one pair closed
vev ev 0 0
vod od 0 0
rev ev even_on 1k
rod od odd_on 1k
vcode code 0 {vdd}
rb4 code b4 1k
rb3 code b3 1k
rb2 code b2 1k
rb1 code b1 1k
rb0 code b0 1k

xcore ap an bp bn b4 b3 b2 b1 b0 even_on odd_on vdd 0 vinmode_core
rap ap 0 1g
ran an 0 1g
rbp bp 0 1g
rbn bn 0 1g

* test currents across both cores in the mode's phase, so that no current crosses the closed pair
iprobe_a an ap dc 0 ac 1
iprobe_b bn bp dc 0 ac 1

.control
set num_threads=1
let vsup = @vdd[dc]
let c_ff = vector(2)
let q = vector(2)
let centre = vector(2)
let centre[0] = 1.8e9
let centre[1] = 2.44e9
let band = 0
while band < 2
  if band = 0
    alter vev dc = vsup
    alter vod dc = 0
    alter iprobe_b acphase = 0
  else
    alter vev dc = 0
    alter vod dc = vsup
    alter iprobe_b acphase = 180
  end
  let fc = centre[band]
  ac lin 1 $&fc $&fc
  * core a's own admittance, one ampere across it
  let y = 1 / (v(ap) - v(an))
  let g = real(y)
  let b = imag(y)
  if g <= 0 | b <= 0
    echo "core_q: admittance not capacitive with loss in band $&band"
    quit 1
  end
  let c_ff[band] = 1e15 * b / (2 * pi * fc)
  let q[band] = b / g
  destroy all
  let band = band + 1
end
let low_c_ff = c_ff[0]
let high_c_ff = c_ff[1]
let low_q = q[0]
let high_q = q[1]
echo "low_c_ff = $&low_c_ff"
echo "high_c_ff = $&high_c_ff"
echo "low_q = $&low_q"
echo "high_q = $&high_q"
.endc
.end
