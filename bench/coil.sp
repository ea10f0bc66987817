coil: inductance and q per mode, coil and polarity switches from each core's port
.include spice/vinmode_polsw.sp
* all four tank nodes driven in the mode's phase, so each core's own port admittance
* includes the couplings; ct and the dc rest sit on one source, as at the tank's virtual ground

.param vrest=0.65 ; tank rest voltage, middle of 0.55 to 0.75 v

vsupply vdd 0 {vdd}
vct ct 0 {vrest}

* mode drive, half a volt each side; core b's sources follow the mode
vap ap 0 dc {vrest} ac 0.5 0
van an 0 dc {vrest} ac 0.5 180
vbp bp 0 dc {vrest} ac 0.5 0
vbn bn 0 dc {vrest} ac 0.5 180

* switch states from the logic through 1 kohm
vev ev 0 0
vod od 0 0
rev ev even_on 1k
rod od odd_on 1k

xcoil ap an bp bn ct vinmode_coil
xpol ap an bp bn even_on odd_on vdd 0 vinmode_polsw

.control
set num_threads=1
let vsup = @vsupply[dc]
let pi = 3.14159265358979
* results in the const plot
let l_even = 0
let l_odd = 0
let q_even = 0
let q_odd = 0
let c_even = 0
let c_odd = 0
let center = vector(2)
let center[0] = 1.8e9
let center[1] = 2.44e9
foreach mode 0 1
  if $mode = 0
    alter vev dc = vsup
    alter vod dc = 0
    alter vbp acphase = 0
    alter vbn acphase = 180
    let fc = center[0]
  else
    alter vev dc = 0
    alter vod dc = vsup
    alter vbp acphase = 180
    alter vbn acphase = 0
    let fc = center[1]
  end
  let fa = 0.99*fc
  let fb = 1.01*fc
  ac lin 3 $&fa $&fb
  * port current of core a for one volt across ap-an
  let y = (i(van) - i(vap))/2
  let w = 2*pi*real(frequency)
  let bw = w*imag(y)
  let cm = (bw[2] - bw[0])/(w[2]^2 - w[0]^2)
  let lm = 1/(w[0]^2*cm - bw[0])
  let qm = 1/(w[1]*lm*real(y[1]))
  if $mode = 0
    let l_even = lm
    let c_even = cm
    let q_even = qm
  else
    let l_odd = lm
    let c_odd = cm
    let q_odd = qm
  end
  destroy all
end

if l_even <= 0 | l_odd <= 0 | q_even <= 0 | q_odd <= 0
  echo "coil: admittance fit failed"
  quit 1
end
let l_even_nh = 1e9*l_even
let l_odd_nh = 1e9*l_odd
let l_ratio = l_even/l_odd
let c_mode_ff = 1e15*c_odd
let c_even_ff = 1e15*c_even
* netlist formulas with the coil's defaults
let l1 = 3.548e-9
let l2 = 1.317e-9
let k = 0.3
let k2 = 0.3
let f_odd_nh = 1e9*2*l1*(1 - k)
let f_even_nh = f_odd_nh + 1e9*(2*l2 + 8*k2*sqrt(l1*l2/2))
echo "formula: even $&f_even_nh nH, odd $&f_odd_nh nH; switch capacitance in phase $&c_even_ff fF"
echo "l_even_nh = $&l_even_nh"
echo "l_odd_nh = $&l_odd_nh"
echo "l_ratio = $&l_ratio"
echo "q_even = $&q_even"
echo "q_odd = $&q_odd"
echo "c_mode_ff = $&c_mode_ff"
.endc
.end
