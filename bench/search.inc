* whole circuit from power-down, logic through d_cosim; the deck sets band_level and target
.include spice/vinmode.sp
.include spice/vinmode_core.sp
.include spice/vinmode_bank.sp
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

* logic outputs through 50 ps edges and 1 kohm, as from hd buffers
aoutputs [b4_d b3_d b2_d b1_d b0_d even_d odd_d done_d]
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
