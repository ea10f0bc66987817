startup: en pin to 90% of the settled tank envelope and core-to-core phase, both bands, code 16
.include spice/vinmode.sp

vsupply vdd 0 {vdd}

* en and the commanded pair rise together at 5 ns through 1 kohm, 50 ps edges, as the logic
* drives them from power-down. a separate 25 ns run of the same code from the enabled operating
* point gives the settled amplitude and frequency; the wake's last 16 ns must agree with both, so
* a bank whose plates have not reached their rails fails however soon the envelope grows
ven en_source 0 dc {vdd} pwl(0 0 5n 0 5.05n {vdd})
ren en_source en 1k
veven even_source 0 dc {vdd} pwl(0 0 5n 0 5.05n {vdd})
reven even_source even_on 1k
vodd odd_source 0 dc 0 pwl(0 0 5n 0 5.05n 0)
rodd odd_source odd_on 1k

* code 16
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

* the kick: seeded gaussian noise currents across each tank, independent. the en edge
* also starts the tank through the circuit's asymmetries (without the kick the low band
* still reaches 90% in about 6 ns at ss, -40 c, 1.62 v), so growth from noise alone is not
* what this bench times. unit
* samples held 100 ps (breakpoints every 100 ps; 10 ps samples cost twice the cpu) scale
* by the gain that the .noise run sets: sigma = i_n / sqrt(2 ts) / sinc(pi f0 ts), i_n the
* differential noise current density that .noise refers to the tank at the enabled
* operating point (tt: about 31 pa/rthz low band, so sigma about 2.3 ua)
vrandom_a random_a 0 dc 0 trrandom(2 100p 3.3p 1 0)
vrandom_b random_b 0 dc 0 trrandom(2 100p 3.3p 1 0)
gkick_a xdut.ap xdut.an random_a 0 0
gkick_b xdut.bp xdut.bn random_b 0 0

* reference run only: a 0.2 ns pulse across both tanks in the commanded polarity starts the
* oscillation at once from the enabled operating point
vpulse pulse 0 dc 0 pulse(0 1 1n 20p 20p 200p 1)
gpulse_a xdut.ap xdut.an pulse 0 0
gpulse_b xdut.bp xdut.bn pulse 0 0

* noise probe across core a, open in the transient
iprobe xdut.an xdut.ap dc 0 ac 1

.control
set num_threads=1
let density = 0
let sigma = 0
let x = 0
let rows = 0
let vsup = @vsupply[dc]
let hold = 100e-12
let f0 = vector(2)
let f0[0] = 1.79e9
let f0[1] = 2.43e9
let record = 80e-9
let band = 0
while band < 2
  * operating point with en and the pair closed (dc values), noise referred to the tank
  if band = 0
    noise v(xdut.ap,xdut.an) iprobe lin 2 1.77g 1.81g
  else
    noise v(xdut.ap,xdut.an) iprobe lin 2 2.41g 2.45g
  end
  setplot previous
  let density = mean(inoise_spectrum)
  let x = pi * f0[band] * hold
  let sigma = density / sqrt(2 * hold) * x / sin(x)
  echo "noise band $&band: $&density A/rtHz, kick sigma $&sigma A"
  alter @gkick_a[gain] = sigma
  alter @gkick_b[gain] = sigma
  destroy all

  * klu is much faster in the transient, and breaks .noise
  option klu

  * settled reference: the same code from the enabled operating point, rails at rest
  alter @ven[pwl] = [ 0 $&vsup 5n $&vsup ]
  if band = 0
    alter @veven[pwl] = [ 0 $&vsup 5n $&vsup ]
    alter @gpulse_b[gain] = 1m
  else
    alter @vodd[pwl] = [ 0 $&vsup 5n $&vsup ]
    alter @gpulse_b[gain] = -1m
  end
  alter @gpulse_a[gain] = 1m
  save xdut.ap xdut.an
  tran 20p 25n
  if band = 0
    wrdata startup_low_settled.txt v(xdut.ap) v(xdut.an)
  else
    wrdata startup_high_settled.txt v(xdut.ap) v(xdut.an)
  end
  destroy all
  delete all
  alter @gpulse_a[gain] = 0
  alter @gpulse_b[gain] = 0

  * wake from power-down
  alter @ven[pwl] = [ 0 0 5n 0 5.05n $&vsup ]
  if band = 0
    alter @veven[pwl] = [ 0 0 5n 0 5.05n $&vsup ]
  else
    alter @vodd[pwl] = [ 0 0 5n 0 5.05n $&vsup ]
  end
  save en xdut.ap xdut.an xdut.bp xdut.bn
  tran 20p $&record
  let rows = length(time)
  echo "band $&band: $&rows time points"
  if band = 0
    wrdata startup_low.txt v(en) v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn)
  else
    wrdata startup_high.txt v(en) v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn)
  end
  destroy all
  delete all
  option sparse

  * high band: odd pair with en, even pair open
  alter veven dc = 0
  alter @veven[pwl] = [ 0 0 5n 0 5.05n 0 ]
  alter vodd dc = vsup
  alter @vodd[pwl] = [ 0 0 5n 0 5.05n $&vsup ]
  let band = band + 1
end
rusage
.endc
.end
