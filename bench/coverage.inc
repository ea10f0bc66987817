* static sweep of the codes in both bands, whole analog top; the deck sets ends_only
.include spice/vinmode.sp

* supply and enable through real impedances
vdd vdd 0 {vdd}
* read back by the control block: 1 runs codes 0, 1, 30 and 31 alone
vends ends 0 {ends_only}
rends ends 0 1meg
ven enp 0 {vdd}
ren enp en 1k

* the whole analog top: loads are its own buffers and prescaler, and the divider's input
xdut vdd 0 en even_on odd_on b4 b3 b2 b1 b0 lo_p lo_n pre vinmode
xloadp lo_p 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xloadn lo_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
rpre pre pre_in 1k
cpre pre_in 0 5f

* logic outputs through 1 kohm
vev ev 0 0
vod od 0 0
rev ev even_on 1k
rod od odd_on 1k
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
rc4 c4 b4 1k
rc3 c3 b3 1k
rc2 c2 b2 1k
rc1 c1 b1 1k
rc0 c0 b0 1k

* start from the operating point with 0.3 pC into core a's tank. an .ic near full amplitude
* put 0.11 a through the coil, whose release swung the tank to 4.4 v and stalled one crossing
ikick xdut.an xdut.ap pwl(0 0 10p 3m 110p 3m 120p 0)
.options klu

.control
set num_threads=1
let flow = vector(32)
let fhigh = vector(32)
let vsup = @vdd[dc]
let ends = @vends[dc]
let first_ghz = 0
let history_pct = 0
let points_max = 0

* the first code again at the end shows that no figure depends on the transients before it
let runs = 0
let last_run = 65 - 56*ends
while runs < last_run
  * a fresh circuit for each transient: after a transient, every later operating point in the
  * session put ct at 1.2 v (0.63 v in the first), with 0.5 v across the centre trace's inductors
  reset
  save xdut.ap xdut.an

  * a step that collapses keeps accepting points above ngspice's smallest step, so it never
  * errs: the transient stops after this many (3217 in a normal run) and the bench fails.
  * reset clears the bound with the save list
  stop after 5000

  let band = floor(runs/32)
  let code = runs - 32*band
  if ends > 0.5
    let band = floor(runs/4)
    let code = runs - 4*band
    if code > 1
      let code = code + 28
    end
  end
  if runs = last_run - 1
    let band = 0
    let code = 0
  end
  alter vev dc = (1 - band)*vsup
  alter vod dc = band*vsup
  alter vc4 dc = floor(code/16)*vsup
  alter vc3 dc = (floor(code/8) - 2*floor(code/16))*vsup
  alter vc2 dc = (floor(code/4) - 2*floor(code/8))*vsup
  alter vc1 dc = (floor(code/2) - 2*floor(code/4))*vsup
  alter vc0 dc = (code - 2*floor(code/2))*vsup

  * 5 ps steps: at 10 ps the step placement moves single codes by up to 10 mhz. from the kick
  * the frequency falls to its settled value by about 0.37 a pair of cycles; rising crossings
  * 13 to 23 lie within 16 ns down to 1.45 ghz. the count does not wait for vlow, which dips
  * at start and recovers over about 250 ns: the codes with most units on then read up to
  * 0.12% below their frequency after 1 us (code 30, slow, cold, resistors high, capacitors low)
  tran 5p 16n 0 5p
  let points = length(time)
  let reached = time[points - 1]
  if reached < 15.999e-9
    echo "coverage: band $&band code $&code: the transient stopped at $&reached s after $&points time points"
    quit 1
  end
  if points > points_max
    let points_max = points
  end
  let vdiff = v(xdut.ap) - v(xdut.an)
  let t1 = 0
  let t2 = 0
  let t3 = 0
  meas tran t1 when vdiff=0 rise=13
  meas tran t2 when vdiff=0 rise=18
  meas tran t3 when vdiff=0 rise=23
  if t1 <= 0 | t2 <= t1 | t3 <= t2
    echo "coverage: frequency measure failed at band $&band code $&code"
    quit 1
  end

  * settled: the two halves of the count agree in frequency and swing
  let f = 10/(t3 - t1)/1e9
  let drift_pct = 100*((t3 - t2)/(t2 - t1) - 1)
  let swing1 = vecmax(abs(vdiff)*(time ge t1)*(time lt t2))
  let swing2 = vecmax(abs(vdiff)*(time ge t2)*(time lt t3))
  if abs(drift_pct) > 0.02 | swing1 < 0.1 | abs(swing2/swing1 - 1) > 0.01
    echo "coverage: band $&band code $&code not settled: halves $&drift_pct % apart, swing $&swing1 and $&swing2 V"
    quit 1
  end
  echo "coverage: band $&band code $&code: halves $&drift_pct % apart in period, swing $&swing1 and $&swing2 V, $&points points"
  if runs = last_run - 1
    let history_pct = 100*abs(f/first_ghz - 1)
    echo "repeat band $&band code $&code $&f GHz"
  else
    if band = 0
      let flow[code] = f
    else
      let fhigh[code] = f
    end
    echo "freq band $&band code $&code $&f GHz"
  end
  if runs = 0
    let first_ghz = f
  end
  destroy all
  let runs = runs + 1
end
echo "coverage: at most $&points_max time points a transient"

* band ends with one code to spare, and the largest step inside each band
let low_top_ghz = flow[1]
let low_bottom_ghz = flow[30]
let high_top_ghz = fhigh[1]
let high_bottom_ghz = fhigh[30]
let low_step_mhz = 0
let high_step_mhz = 0
let code = 0
while code < 31
  let step = (flow[code] - flow[code+1])*1000
  if flow[code] > 1.70 & flow[code+1] < 1.90 & step > low_step_mhz
    let low_step_mhz = step
  end
  let step = (fhigh[code] - fhigh[code+1])*1000
  if fhigh[code] > 2.36 & fhigh[code+1] < 2.52 & step > high_step_mhz
    let high_step_mhz = step
  end
  let code = code + 1
end
* margin of each band end, in % of its limit; positive is spare
let low_top_margin_pct = 100 * (low_top_ghz / 1.90 - 1)
let low_bottom_margin_pct = 100 * (1 - low_bottom_ghz / 1.70)
let high_top_margin_pct = 100 * (high_top_ghz / 2.52 - 1)
let high_bottom_margin_pct = 100 * (1 - high_bottom_ghz / 2.36)
echo "low_top_ghz = $&low_top_ghz"
echo "low_bottom_ghz = $&low_bottom_ghz"
echo "high_top_ghz = $&high_top_ghz"
echo "high_bottom_ghz = $&high_bottom_ghz"
echo "low_top_margin_pct = $&low_top_margin_pct"
echo "low_bottom_margin_pct = $&low_bottom_margin_pct"
echo "high_top_margin_pct = $&high_top_margin_pct"
echo "high_bottom_margin_pct = $&high_bottom_margin_pct"
echo "history_pct = $&history_pct"
if ends < 0.5
  echo "low_step_mhz = $&low_step_mhz"
  echo "high_step_mhz = $&high_step_mhz"
end
.endc
