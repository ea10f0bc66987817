* whole circuit from power-down, logic through d_cosim; the deck sets band_level and target (mhz)
.include spice/vinmode.sp
.func level(value, weight) {vdd * (floor(value / weight) - 2 * floor(value / (2 * weight)))}

vsupply vdd 0 {vdd}

* refclk 32 mhz with 200 ps edges; en wakes at 50 ns; band and tgt are set before en
vrefclk refclk_source 0 pulse(0 {vdd} 0 200p 200p 15.425n 31.25n)
rrefclk refclk_source refclk 1k
ven en_source 0 pwl(0 0 50n 0 50.05n {vdd})
* held high by the static sweep, which ends before 50 ns
ven_hold en_held en_source 0
ren en_held en 1k
vband band_source 0 {band_level}
rband band_source band 1k
vwin win_source 0 0
* the target, read back by the control block
vtarget target_level 0 {target}
rtarget target_level 0 1meg
rwin win_source win 1k
.subckt setting out params: value=0
vlevel source 0 {value}
rseries source out 1k
.ends
xtgt11 tgt11 setting value={level(target, 2048)}
xtgt10 tgt10 setting value={level(target, 1024)}
xtgt9 tgt9 setting value={level(target, 512)}
xtgt8 tgt8 setting value={level(target, 256)}
xtgt7 tgt7 setting value={level(target, 128)}
xtgt6 tgt6 setting value={level(target, 64)}
xtgt5 tgt5 setting value={level(target, 32)}
xtgt4 tgt4 setting value={level(target, 16)}
xtgt3 tgt3 setting value={level(target, 8)}
xtgt2 tgt2 setting value={level(target, 4)}
xtgt1 tgt1 setting value={level(target, 2)}
xtgt0 tgt0 setting value={level(target, 1)}

* the ip, its lo pins into the divider's input load, pre into the logic
xdut vdd 0 en even_on odd_on b4 b3 b2 b1 b0 lo_p lo_n pre vinmode
xloadp lo_p 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xloadn lo_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

* logic
ainputs [refclk pre en band win tgt11 tgt10 tgt9 tgt8 tgt7 tgt6 tgt5 tgt4 tgt3 tgt2 tgt1 tgt0]
+ [refclk_d pre_d en_d band_d win_d tgt11_d tgt10_d tgt9_d tgt8_d tgt7_d tgt6_d tgt5_d tgt4_d tgt3_d tgt2_d tgt1_d tgt0_d] receive
acalibration [refclk_d pre_d en_d band_d win_d tgt11_d tgt10_d tgt9_d tgt8_d tgt7_d tgt6_d tgt5_d tgt4_d tgt3_d tgt2_d tgt1_d tgt0_d]
+ [b4_d b3_d b2_d b1_d b0_d even_d odd_d done_d] calibration

* the static sweep forces the code and pair at the pins, over the logic's 1 kohm
vf4 f4_source 0 0
vf3 f3_source 0 0
vf2 f2_source 0 0
vf1 f1_source 0 0
vf0 f0_source 0 0
vfe fe_source 0 0
vfo fo_source 0 0
rf4 f4_source b4 1t
rf3 f3_source b3 1t
rf2 f2_source b2 1t
rf1 f1_source b1 1t
rf0 f0_source b0 1t
rfe fe_source even_on 1t
rfo fo_source odd_on 1t

* the co-simulation's priming pulses (rtl/vinmode_cal_cosim.sv) end by 16 ns and stay off the pins
vrelease release_source 0 pwl(0 0 20n 0 20.05n {vdd})
arelease [release_source] [release_d] receive
ab4 [b4_d release_d] b4_r released
ab3 [b3_d release_d] b3_r released
ab2 [b2_d release_d] b2_r released
ab1 [b1_d release_d] b1_r released
ab0 [b0_d release_d] b0_r released
aeven [even_d release_d] even_r released
aodd [odd_d release_d] odd_r released
adone [done_d release_d] done_r released

* logic outputs through 50 ps edges and 1 kohm, as from hd buffers
aoutputs [b4_r b3_r b2_r b1_r b0_r even_r odd_r done_r]
+ [b4_x b3_x b2_x b1_x b0_x even_x odd_x done_x] drive
rb4 b4_x b4 1k
rb3 b3_x b3 1k
rb2 b2_x b2 1k
rb1 b1_x b1 1k
rb0 b0_x b0 1k
reven even_x even_on 1k
rodd odd_x odd_on 1k
rdone done_x done 1k
cdone done 0 10f

.model calibration d_cosim(simulation="$ROOT/build/cosim/vinmode_cal_cosim.so" delay=300p)
.model receive adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model released d_and(rise_delay=1p fall_delay=1p)

* start near full amplitude; the static sweep needs it, the co-simulation starts from power-down anyway
.ic v(xdut.ap)=0.95 v(xdut.an)=0.35
.options klu reltol=5e-3 vntol=10u abstol=10n

.control
set num_threads=1
let vsup = @vsupply[dc]
let target = @vtarget[dc] / 1000
let even_wanted = 1 - (@vband[dc] gt vsup / 2)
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
* the run ends when done rises, or at 6.1 us from en; 1.2 v lies above half of every corner's supply
stop when v(done) > 1.2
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
* the wake sequence for the datasheet's plot (tools/datasheet.py): en, done and the code's pins
wrdata search_wake.txt v(en) v(done) v(b4) v(b3) v(b2) v(b1) v(b0)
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
