tail
* supplies, one for each copy
vsupply vdd 0 {vdd}
vsupply07 vdd07 0 {vdd}
vsupply09 vdd09 0 {vdd}

* en from a logic driver
vdrive drive 0 pulse(0 {vdd} 20n 50p 50p 300n 1)
rdrive drive en 1k

* tail on the pairs' rest load
xdut vdd 0 en ct vinmode_tail
cct ct 0 50f ; wire load estimate
rwire ct ctload 1
xload1 ctload ctload 0 0 sky130_fd_pr__nfet_01v8_lvt w=175 l=0.15 nf=1 ad=50.75 as=50.75 pd=350.58 ps=350.58
xload2 ctload ctload 0 0 sky130_fd_pr__nfet_01v8_lvt w=175 l=0.15 nf=1 ad=50.75 as=50.75 pd=350.58 ps=350.58
xload3 ctload ctload 0 0 sky130_fd_pr__nfet_01v8_lvt w=175 l=0.15 nf=1 ad=50.75 as=50.75 pd=350.58 ps=350.58
xload4 ctload ctload 0 0 sky130_fd_pr__nfet_01v8_lvt w=175 l=0.15 nf=1 ad=50.75 as=50.75 pd=350.58 ps=350.58

* copies on the pairs' rest load at the ends of the supply range
vsupply_low vdd_low 0 1.62
vsupply_high vdd_high 0 1.98
ven_low en_low 0 1.62
ven_high en_high 0 1.98
xtail_low vdd_low 0 en_low ct_low vinmode_tail
xtail_high vdd_high 0 en_high ct_high vinmode_tail
rwire_low ct_low load_low 1
rwire_high ct_high load_high 1
xload_low1 load_low load_low 0 0 sky130_fd_pr__nfet_01v8_lvt w=175 l=0.15 nf=1 ad=50.75 as=50.75 pd=350.58 ps=350.58
xload_low2 load_low load_low 0 0 sky130_fd_pr__nfet_01v8_lvt w=175 l=0.15 nf=1 ad=50.75 as=50.75 pd=350.58 ps=350.58
xload_low3 load_low load_low 0 0 sky130_fd_pr__nfet_01v8_lvt w=175 l=0.15 nf=1 ad=50.75 as=50.75 pd=350.58 ps=350.58
xload_low4 load_low load_low 0 0 sky130_fd_pr__nfet_01v8_lvt w=175 l=0.15 nf=1 ad=50.75 as=50.75 pd=350.58 ps=350.58
xload_high1 load_high load_high 0 0 sky130_fd_pr__nfet_01v8_lvt w=175 l=0.15 nf=1 ad=50.75 as=50.75 pd=350.58 ps=350.58
xload_high2 load_high load_high 0 0 sky130_fd_pr__nfet_01v8_lvt w=175 l=0.15 nf=1 ad=50.75 as=50.75 pd=350.58 ps=350.58
xload_high3 load_high load_high 0 0 sky130_fd_pr__nfet_01v8_lvt w=175 l=0.15 nf=1 ad=50.75 as=50.75 pd=350.58 ps=350.58
xload_high4 load_high load_high 0 0 sky130_fd_pr__nfet_01v8_lvt w=175 l=0.15 nf=1 ad=50.75 as=50.75 pd=350.58 ps=350.58

* copy for .noise, its centre tap held at the settled rest through a sense source
* whose current a noiseless f source copies into 1 mohm
vsupply_noise vdd_noise 0 {vdd}
ven_noise en_noise 0 {vdd}
xtailn vdd_noise 0 en_noise ctn vinmode_tail
vct_hold ct_hold 0 dc 0.6 ac 1
vct_sense ctn ct_hold 0
fcopy 0 tail_out vct_sense 1
rcopy tail_out 0 1meg

* copies with ct held at 0.7 v and 0.9 v
xtail07 vdd07 0 en ct07 vinmode_tail
rwire07 ct07 hold07 1
vhold07 hold07 0 0.7
xtail09 vdd09 0 en ct09 vinmode_tail
rwire09 ct09 hold09 1
vhold09 hold09 0 0.9

.control
set num_threads=1
save v(vdd) v(en) v(ct) v(ctload) i(vsupply) i(vhold07) i(vhold09) @r.xdut.xresistor.rbody[i] v(ct_low) v(load_low) v(ct_high) v(load_high) v(xdut.rail)
save @m.xdut.xpmirror.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xpmirror.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 50p 520n 0 50p
linearize

* windows: settled 250-315 ns, en low again from 320 ns, off 420-520 ns
let step = 50p
let on_first = floor(250n / step)
let on_last = floor(315n / step)
let off_first = floor(420n / step)
let last = length(time) - 1

* settled figures
let i_ct = v(ct) - v(ctload)
let i_settled = mean(i_ct[on_first, on_last])
let i_ma = 1e3 * i_settled
let vct_v = mean(v(ct)[on_first, on_last])
let ref_ua = 1e6 * mean(@r.xdut.xresistor.rbody[i][on_first, on_last])
let i07_ma = 1e3 * mean(i(vhold07)[on_first, on_last])
let i09_ma = 1e3 * mean(i(vhold09)[on_first, on_last])
let output_ma_per_v = (i07_ma - i09_ma) / 0.2

* supply: the tail current at 1.98 v over 1.62 v
let i_low = mean(v(ct_low)[on_first, on_last] - v(load_low)[on_first, on_last])
let i_high = mean(v(ct_high)[on_first, on_last] - v(load_high)[on_first, on_last])
let supply_move_pct = 100 * (i_high / i_low - 1)

* output device past saturation in the settled window
let vds_out = mean(abs(@m.xdut.xpmirror.msky130_fd_pr__pfet_01v8_lvt[vds])[on_first, on_last])
let vdsat_out = mean(abs(@m.xdut.xpmirror.msky130_fd_pr__pfet_01v8_lvt[vdsat])[on_first, on_last])
let output_margin_v = vds_out - vdsat_out

* start-up: last sample under 90% before en falls
let en_rise = vecmin(time + (v(en) lt v(vdd)[0] / 2))
let last_low = vecmax(time * (i_ct lt 0.9 * i_settled) * (time gt en_rise) * (time lt 320n))
let t90_ns = 1e9 * (last_low - en_rise)

* power-down from the transient
let off_ua = -1e6 * mean(i(vsupply)[off_first, last])

echo "i_ma = $&i_ma"
echo "vct_v = $&vct_v"
echo "t90_ns = $&t90_ns"
echo "off_ua = $&off_ua"
echo "ref_ua = $&ref_ua"
echo "i07_ma = $&i07_ma"
echo "i09_ma = $&i09_ma"
echo "output_ma_per_v = $&output_ma_per_v"
echo "supply_move_pct = $&supply_move_pct"
echo "output_margin_v = $&output_margin_v"

* output noise at 1 mhz by contributor, the centre tap at the settled rest (tail_post.py)
let rest = vct_v
alter vct_hold dc = rest
* the transient's save list would hold back the contributions
save all
noise v(tail_out) vct_hold lin 1 1meg 1meg 1
set filetype=ascii
write tail_noise.raw
.endc
.end
