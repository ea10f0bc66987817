cal_smoke

* targets: high band first, then low band with band arriving after en, then high band
* with the oscillator stuck in the low band's mode whatever pair is closed
.param tgt_first=2440 tgt_second=1830
.func level(target, weight) {vdd * (floor(target / weight) - 2 * floor(target / (2 * weight)))}

vsupply vdd 0 {vdd}

* refclk 32 MHz, 200 ps edges
vrefclk refclk_source 0 pulse(0 {vdd} 0 200p 200p 15.425n 31.25n)
rrefclk refclk_source refclk 1k
crefclk refclk 0 5f $ wire load estimate

* en: wake at 50 ns, power-down at 7 us, wake again at 7.5 us, power-down at 13 us, wake at 13.5 us
ven en_source 0 pwl(0 0 50n 0 50.2n {vdd} 7u {vdd} 7.0002u 0 7.5u 0 7.5002u {vdd} 13u {vdd} 13.0002u 0 13.5u 0 13.5002u {vdd})
ren en_source en 1k
cen en 0 5f $ wire load estimate

* band: high, then low 0.2 ns after the second en, high again in the third power-down
vband band_source 0 pwl(0 {vdd} 7.5002u {vdd} 7.5004u 0 13.2u 0 13.2002u {vdd})
rband band_source band 1k
cband band 0 5f $ wire load estimate

vwin win_source 0 0
rwin win_source win 1k
cwin win 0 5f $ wire load estimate

* tgt, changed during each power-down
.subckt setting out params: first=0 second=0
vlevel source 0 pwl(0 {first} 7.2u {first} 7.2002u {second} 13.2u {second} 13.2002u {first})
rseries source out 1k
cwire out 0 5f $ wire load estimate
.ends

xtgt11 tgt11 setting first={level(tgt_first, 2048)} second={level(tgt_second, 2048)}
xtgt10 tgt10 setting first={level(tgt_first, 1024)} second={level(tgt_second, 1024)}
xtgt9 tgt9 setting first={level(tgt_first, 512)} second={level(tgt_second, 512)}
xtgt8 tgt8 setting first={level(tgt_first, 256)} second={level(tgt_second, 256)}
xtgt7 tgt7 setting first={level(tgt_first, 128)} second={level(tgt_second, 128)}
xtgt6 tgt6 setting first={level(tgt_first, 64)} second={level(tgt_second, 64)}
xtgt5 tgt5 setting first={level(tgt_first, 32)} second={level(tgt_second, 32)}
xtgt4 tgt4 setting first={level(tgt_first, 16)} second={level(tgt_second, 16)}
xtgt3 tgt3 setting first={level(tgt_first, 8)} second={level(tgt_second, 8)}
xtgt2 tgt2 setting first={level(tgt_first, 4)} second={level(tgt_second, 4)}
xtgt1 tgt1 setting first={level(tgt_first, 2)} second={level(tgt_second, 2)}
xtgt0 tgt0 setting first={level(tgt_first, 1)} second={level(tgt_second, 1)}

* stand-in oscillator, bench only: f falls linearly with code, pre = f / 16
* the control voltage is pre in units of 100 MHz, less one
bcode code 0 v = 16 * u(v(b4) - {vdd / 2}) + 8 * u(v(b3) - {vdd / 2}) + 4 * u(v(b2) - {vdd / 2}) + 2 * u(v(b1) - {vdd / 2}) + u(v(b0) - {vdd / 2})
* from 13.2 us the odd pair no longer selects the high band's mode
vstuck stuck 0 pwl(0 0 13.2u 0 13.2002u 1)
bfrequency control 0 v = (u(v(odd_on) - {vdd / 2}) * (1 - v(stuck)) * (2620 - 13 * v(code)) + (1 - u(v(odd_on) - {vdd / 2}) * (1 - v(stuck))) * (2000 - 12 * v(code))) / 1600 - 1
aoscillator control oscillator_digital prescaled
agate [oscillator_digital en_digital] pre_digital held_low
apre [pre_digital] [pre_drive] drive
rpre pre_drive pre 1k
cpre pre 0 5f $ wire load estimate

* logic
ainputs [refclk pre en band win tgt11 tgt10 tgt9 tgt8 tgt7 tgt6 tgt5 tgt4 tgt3 tgt2 tgt1 tgt0]
+ [refclk_digital pre_in_digital en_digital band_digital win_digital tgt11_digital tgt10_digital tgt9_digital tgt8_digital tgt7_digital tgt6_digital tgt5_digital tgt4_digital tgt3_digital tgt2_digital tgt1_digital tgt0_digital] receive
acalibration [refclk_digital pre_in_digital en_digital band_digital win_digital tgt11_digital tgt10_digital tgt9_digital tgt8_digital tgt7_digital tgt6_digital tgt5_digital tgt4_digital tgt3_digital tgt2_digital tgt1_digital tgt0_digital]
+ [b4_logic b3_logic b2_logic b1_logic b0_logic even_logic odd_logic done_logic] calibration

* the co-simulation's priming pulses (rtl/vinmode_cal_cosim.sv) end by 16 ns and stay off the pins
vrelease release_source 0 pwl(0 0 20n 0 20.05n {vdd})
arelease [release_source] [release_digital] receive
ab4 [b4_logic release_digital] b4_digital released
ab3 [b3_logic release_digital] b3_digital released
ab2 [b2_logic release_digital] b2_digital released
ab1 [b1_logic release_digital] b1_digital released
ab0 [b0_logic release_digital] b0_digital released
aeven [even_logic release_digital] even_digital released
aodd [odd_logic release_digital] odd_digital released
adone [done_logic release_digital] done_digital released

* outputs through 50 ps edges and 1 kOhm, as from hd buffers
aoutputs [b4_digital b3_digital b2_digital b1_digital b0_digital even_digital odd_digital done_digital]
+ [b4_drive b3_drive b2_drive b1_drive b0_drive even_drive odd_drive done_drive] drive
rb4 b4_drive b4 1k
rb3 b3_drive b3 1k
rb2 b2_drive b2 1k
rb1 b1_drive b1 1k
rb0 b0_drive b0 1k
reven even_drive even_on 1k
rodd odd_drive odd_on 1k
rdone done_drive done 1k
cb4 b4 0 10f $ wire load estimate
cb3 b3 0 10f $ wire load estimate
cb2 b2 0 10f $ wire load estimate
cb1 b1 0 10f $ wire load estimate
cb0 b0 0 10f $ wire load estimate
ceven even_on 0 10f $ wire load estimate
codd odd_on 0 10f $ wire load estimate
cdone done 0 10f $ wire load estimate

.model calibration d_cosim(simulation="$ROOT/build/cosim/vinmode_cal_cosim.so" delay=300p)
.model receive adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model held_low d_and(rise_delay=10p fall_delay=10p)
.model released d_and(rise_delay=1p fall_delay=1p)
.model prescaled d_osc(cntl_array=[0 1] freq_array=[100e6 200e6] duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p)

.control
set num_threads=1
save vdd en b4 b3 b2 b1 b0 even_on odd_on done
tran 1n 21u

* first time each condition holds, or 1 s when it never does
let half = v(vdd)[0] / 2
let wake_first = vecmin(time + 1 - (v(en) gt half))
let done_first = vecmin(time + 1 - (v(done) gt half))
let wake_second = vecmin(time + 1 - (v(en) gt half) * (time gt 7.2u))
let done_second = vecmin(time + 1 - (v(done) gt half) * (time gt wake_second))

* levels in the last 100 ns of each case, and in power-down
let powerdown = (time gt 7.1u) * (time lt 7.4u)
let first_end = (time gt 6.8u) * (time lt 6.9u)
let second_end = (time gt 12.9u) * (time lt 13u)
let stuck_run = time gt 13.5u
let code_bits = 16 * (v(b4) gt half) + 8 * (v(b3) gt half) + 4 * (v(b2) gt half) + 2 * (v(b1) gt half) + (v(b0) gt half)
let powerdown_code = vecmax(code_bits * powerdown)
let powerdown_high = vecmax(((v(even_on) gt half) + (v(odd_on) gt half) + (v(done) gt half)) * powerdown)
let code_first = vecmax(code_bits * first_end)
let even_first = vecmax((v(even_on) gt half) * first_end)
let odd_first = vecmax((v(odd_on) gt half) * first_end)
let code_second = vecmax(code_bits * second_end)
let even_second = vecmax((v(even_on) gt half) * second_end)
let odd_second = vecmax((v(odd_on) gt half) * second_end)
let overlap = vecmax((v(even_on) gt half) * (v(odd_on) gt half))
let done_us = (done_first - wake_first) * 1e6
let late_done_us = (done_second - wake_second) * 1e6

echo "code = $&code_first"
echo "done_us = $&done_us"
echo "even_on = $&even_first"
echo "odd_on = $&odd_first"
echo "late_code = $&code_second"
echo "late_done_us = $&late_done_us"
echo "late_even_on = $&even_second"
echo "late_odd_on = $&odd_second"
let late_wrong_pair = odd_second + 1 - even_second
echo "late_wrong_pair = $&late_wrong_pair"
echo "pair_overlap = $&overlap"
echo "powerdown_code = $&powerdown_code"

* stuck oscillator: done stays low, the even pair stays open, and the odd pair is retried
let stuck_done = vecmax((v(done) gt half) * stuck_run)
let stuck_wrong_pair = vecmax((v(even_on) gt half) * stuck_run)
let odd_high = (v(odd_on) gt half) * stuck_run
let last = length(time) - 1
let odd_falls = odd_high[0,last - 1] * (1 - odd_high[1,last])
let stuck_retries = mean(odd_falls) * length(odd_falls)
echo "stuck_done = $&stuck_done"
echo "stuck_wrong_pair = $&stuck_wrong_pair"
echo "stuck_retries = $&stuck_retries"
echo "powerdown_high = $&powerdown_high"
.endc

.end
