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

* start near full amplitude; the closed pair sets core b. 5 ps steps: at 10 ps the step placement moves single codes by up to 10 mhz.
* the .ic drives current through the coil's dc path, so the count starts at the 10th cycle, once the envelope has settled
.ic v(xdut.ap)=0.95 v(xdut.an)=0.35
.options klu

.control
set num_threads=1
save xdut.ap xdut.an
let flow = vector(32)
let fhigh = vector(32)
let vsup = @vdd[dc]
let ends = @vends[dc]
foreach band 0 1
  if $band = 0
    alter vev dc = vsup
    alter vod dc = 0
  else
    alter vev dc = 0
    alter vod dc = vsup
  end
  let code = 0
  while code < 32
    alter vc4 dc = floor(code/16)*vsup
    alter vc3 dc = (floor(code/8) - 2*floor(code/16))*vsup
    alter vc2 dc = (floor(code/4) - 2*floor(code/8))*vsup
    alter vc1 dc = (floor(code/2) - 2*floor(code/4))*vsup
    alter vc0 dc = (code - 2*floor(code/2))*vsup
    tran 5p 15n 0
    let vdiff = v(xdut.ap) - v(xdut.an)
    let t1 = 0
    let t2 = 0
    meas tran t1 when vdiff=0 rise=10
    meas tran t2 when vdiff=0 rise=20
    if t2 <= t1
      echo "coverage: frequency measure failed at band $band code $&code"
      quit 1
    end
    let f = 10/(t2 - t1)/1e9
    if $band = 0
      let flow[code] = f
    else
      let fhigh[code] = f
    end
    echo "freq band $band code $&code $&f GHz"
    destroy all
    let code = code + 1
    if ends > 0.5 & code = 2
      let code = 30
    end
  end
end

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
if ends < 0.5
  echo "low_step_mhz = $&low_step_mhz"
  echo "high_step_mhz = $&high_step_mhz"
end
.endc
