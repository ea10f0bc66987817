search_high: short-window search at 2440 mhz, whole circuit with the logic co-simulated
.param band_level={vdd} target=2440
.include bench/search.inc
.include bench/search_control.inc

.control
set num_threads=1
let vsup = @vsupply[dc]
let target = 2.44
let even_wanted = 0
* results live in the const plot, which destroy all keeps
let half = vsup / 2
let wake = 0
let rise = 0
let done_us = 0
let last = 0
let code = 0
let even_end = 0
let odd_end = 0
let state = 0
let trial = 31
let low = 0
let high = 31
let f_low = 0
let f_high = 0
let best = -1
let f = 0
let lo_ghz = 0
let t1 = 0
let t2 = 0
save en done b4 b3 b2 b1 b0 even_on odd_on

* wake and search, 25 ps steps: the static sweep below uses the same, so they agree.
* the run ends when done rises, or at 6.1 us from en
stop when v(done) > 0.9
tran 25p 6.15u
delete all
let wake = vecmin(time + 1 - (v(en) gt half))
let rise = vecmin(time + 1 - (v(done) gt half) * (time gt wake))
if rise > 0.5
  echo "search: done never rose"
  quit 1
end
let done_us = (rise - wake) * 1e6
let last = length(time) - 1
let code = 16 * (v(b4)[last] gt half) + 8 * (v(b3)[last] gt half) + 4 * (v(b2)[last] gt half) + 2 * (v(b1)[last] gt half) + (v(b0)[last] gt half)
let even_end = v(even_on)[last] gt half
let odd_end = v(odd_on)[last] gt half
destroy all

* static sweep of the same netlist, code forced, by bisection on the falling f(code)
alter rf4 = 1
alter rf3 = 1
alter rf2 = 1
alter rf1 = 1
alter rf0 = 1
alter rfe = 1
alter rfo = 1
alter ven_hold dc = vsup
if even_wanted > 0
  alter vfe dc = vsup
else
  alter vfo dc = vsup
end
save xdut.ap xdut.an
while best < 0
  alter vf4 dc = floor(trial/16)*vsup
  alter vf3 dc = (floor(trial/8) - 2*floor(trial/16))*vsup
  alter vf2 dc = (floor(trial/4) - 2*floor(trial/8))*vsup
  alter vf1 dc = (floor(trial/2) - 2*floor(trial/4))*vsup
  alter vf0 dc = (trial - 2*floor(trial/2))*vsup
  tran 25p 8n
  let vdiff = v(xdut.ap) - v(xdut.an)
  let t1 = 0
  let t2 = 0
  meas tran t1 when vdiff=0 rise=3
  meas tran t2 when vdiff=0 rise=11
  if t2 <= t1
    echo "search: frequency measure failed at code $&trial"
    quit 1
  end
  let f = 8 / (t2 - t1) / 1e9
  echo "sweep code $&trial $&f GHz"
  if state = 0
    let f_high = f
    let state = 1
    let trial = 0
  else
    if state = 1
      let f_low = f
      let state = 2
      if f_high >= target
        let best = 31
      end
      if f_low <= target
        let best = 0
      end
      let trial = 15
    else
      if f > target
        let low = trial
        let f_low = f
      else
        let high = trial
        let f_high = f
      end
      let trial = floor((low + high) / 2)
      if high - low <= 1
        if f_low - target <= target - f_high
          let best = low
        else
          let best = high
        end
      end
    end
  end
  destroy all
end

* lo frequency at the code the search found
alter vf4 dc = floor(code/16)*vsup
alter vf3 dc = (floor(code/8) - 2*floor(code/16))*vsup
alter vf2 dc = (floor(code/4) - 2*floor(code/8))*vsup
alter vf1 dc = (floor(code/2) - 2*floor(code/4))*vsup
alter vf0 dc = (code - 2*floor(code/2))*vsup
tran 25p 8n
let vdiff = v(xdut.ap) - v(xdut.an)
let t1 = 0
let t2 = 0
meas tran t1 when vdiff=0 rise=3
meas tran t2 when vdiff=0 rise=11
if t2 <= t1
  echo "search: frequency measure failed at the found code"
  quit 1
end
let lo_ghz = 8 / (t2 - t1) / 1e9

let code_gap = abs(code - best)
echo "code = $&code"
echo "best_code = $&best"
echo "code_gap = $&code_gap"
echo "done_us = $&done_us"
echo "lo_ghz = $&lo_ghz"
let pair_right = even_end * even_wanted + odd_end * (1 - even_wanted)
echo "pair_right = $&pair_right"
.endc
.end
