phase_noise: leeson estimate at 1 mhz offset, both bands, code 16
* a first leeson estimate, not a phase-noise simulation:
* l(df) = 10 log10(2 f k t / ps (f0 / (2 ql df))^2), df = 1 mhz, with
* f0 and the peak differential swing vpk from a short transient,
* rp and ql from an .ac of the tank admittance with en low, so the pairs and
*   buffers are off and the tank is passive: ql = (fr / 2) (db/df) / g at its
*   resonance. this leaves out the running pairs' own output conductance, so
*   it reads ql high; with en high the small-signal tank is not passive,
* f from .noise: the total differential noise current that .noise refers to the
*   tank, over the noise of the tank's own loss, 4 k t / rp,
* ps the tank power per core, vpk^2 / (2 rp_core); the switched pair puts both
*   cores in parallel at ap-an, so rp_core = 2 rp.
.include spice/vinmode.sp

vsupply vdd 0 {vdd}

* en and the commanded pair held high through 1 kohm, code 16
ven en_source 0 {vdd}
ren en_source en 1k
veven even_source 0 {vdd}
reven even_source even_on 1k
vodd odd_source 0 0
rodd odd_source odd_on 1k
vb4 b4_source 0 {vdd}
rb4 b4_source b4 1k
rb3 b3 0 1k
rb2 b2 0 1k
rb1 b1 0 1k
rb0 b0 0 1k

* the ip, its lo pins into the divider's 30 fF input load
xdut vdd 0 en even_on odd_on b4 b3 b2 b1 b0 lo_p lo_n pre vinmode
xloadp lo_p 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xloadn lo_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
rpre pre pre_in 1k
cpre pre_in 0 5f

* test current across core a for .ac and .noise, open otherwise
iprobe xdut.an xdut.ap dc 0 ac 1

* circuit temperature in celsius
btemperature celsius 0 v=temper
rtemperature celsius 0 1meg

* transient from near full amplitude
.ic v(xdut.ap)=0.95 v(xdut.an)=0.35

.control
set num_threads=1
echo "phase_noise: Leeson estimate from .noise, .ac and a transient"
let vsup = @vsupply[dc]
let kelvin = 300
let fr = 0
let g = 0
let slope = 0
let rp = 0
let ql = 0
let density = 0
let noise_factor = 0
let f0 = 0
let vpk = 0
let ps = 0
let t1 = 0
let t2 = 0
let found = 0
let i = 0
let dbc = vector(2)
let f0_band = vector(2)
let ql_band = vector(2)
let fa = 0
let fb = 0
let band = 0
while band < 2
  op
  let kelvin = v(celsius) + 273.15
  destroy all

  * passive tank admittance, en low
  alter ven dc = 0
  if band = 0
    ac lin 351 1.4g 2.3g
  else
    ac lin 351 1.9g 2.8g
  end
  let y = 1 / (v(xdut.ap) - v(xdut.an))
  let b = imag(y)
  let freq = real(frequency)
  let found = 0
  let i = 1
  while i < length(b)
    if found = 0
      if b[i-1] < 0
        if b[i] >= 0
          let found = 1
          let fr = freq[i-1] + (freq[i] - freq[i-1]) * (-b[i-1]) / (b[i] - b[i-1])
          let g = (real(y[i-1]) + real(y[i])) / 2
          let slope = (b[i] - b[i-1]) / (freq[i] - freq[i-1])
        end
      end
    end
    let i = i + 1
  end
  if found = 0
    echo "phase_noise: no tank resonance in the .ac sweep, band $&band"
    quit 1
  end
  echo "band $&band: passive resonance $&fr Hz, tank conductance $&g S"
  if g <= 0
    echo "phase_noise: tank loss not positive, band $&band"
    quit 1
  end
  let rp = 1 / g
  let ql = fr / 2 * slope / g
  destroy all
  alter ven dc = vsup

  * noise referred to the tank at the passive resonance, en high
  let fa = fr * 0.99
  let fb = fr * 1.01
  noise v(xdut.ap,xdut.an) iprobe lin 2 $&fa $&fb
  setplot previous
  let density = mean(inoise_spectrum)
  let noise_factor = density^2 * rp / (4 * 1.380649e-23 * kelvin)
  destroy all
  delete all

  * frequency and swing from 14 ns near full amplitude
  option klu
  save xdut.ap xdut.an
  tran 20p 14n
  let vd = v(xdut.ap) - v(xdut.an)
  let t1 = 0
  let t2 = 0
  meas tran t1 when vd=0 rise=10
  meas tran t2 when vd=0 rise=20
  if t2 <= t1
    echo "phase_noise: frequency measure failed, band $&band"
    quit 1
  end
  let f0 = 10 / (t2 - t1)
  let vpk = vecmax(abs(vd) * (time gt 9n))
  destroy all
  delete all
  option sparse

  let ps = vpk^2 / (2 * 2 * rp)
  let dbc[band] = 10 * log10(2 * noise_factor * 1.380649e-23 * kelvin / ps * (f0 / (2 * ql * 1e6))^2)
  let f0_band[band] = f0 / 1e9
  let ql_band[band] = ql
  let fdb = 10 * log10(noise_factor)
  let psdbm = 10 * log10(ps / 1e-3)
  echo "band $&band: fr $&fr Hz, rp $&rp ohm, ql $&ql, noise $&density A/rtHz, f $&fdb dB, vpk $&vpk V, ps $&psdbm dBm"

  * high band: odd pair closed, even pair open
  alter veven dc = 0
  alter vodd dc = vsup
  let band = band + 1
end

let low_dbc = dbc[0]
let high_dbc = dbc[1]
let band_gap_db = abs(dbc[0] - dbc[1])
let low_f0_ghz = f0_band[0]
let high_f0_ghz = f0_band[1]
let low_ql = ql_band[0]
let high_ql = ql_band[1]
echo "low_dbc = $&low_dbc"
echo "high_dbc = $&high_dbc"
echo "band_gap_db = $&band_gap_db"
echo "low_f0_ghz = $&low_f0_ghz"
echo "high_f0_ghz = $&high_f0_ghz"
echo "low_ql = $&low_ql"
echo "high_ql = $&high_ql"
rusage
.endc
.end
