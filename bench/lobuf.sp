lobuf: vinmode_lobuf at 2.5 GHz into the lo pin load
vdd vdd 0 {vdd}
ven en 0 {vdd}

* tank: 100 mV a side in antiphase through 60 ohm
vtp tp 0 dc 0.6 ac 1 sin(0.6 0.1 2.5g)
vtn tn 0 dc 0.6 ac -1 sin(0.6 -0.1 2.5g)
rtp tp inp 60
rtn tn inn 60

xb inp inn outp outn en vdd 0 vinmode_lobuf

* divider input load
xlp outp 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xln outn 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

.control
set num_threads=1

* input capacitance a side, differential drive
ac lin 1 2.5g 2.5g
let y = -i(vtp)/v(inp)
let cin = real(imag(y)/(2*pi*2.5e9)*1e15)

* running: 25 cycles after 10 ns of settling
save v(outp) v(outn) v(vdd) i(vdd)
tran 2p 20n
linearize v(outp) v(outn) v(vdd) i(vdd)
let on = time ge 10n
let idd = -mean(on*i(vdd))/mean(on)*1e3
let supply = v(vdd)[0]
let hi = supply/2
let duty = mean(on*(v(outp) gt hi))/mean(on)*100
let dutyn = mean(on*(v(outn) gt hi))/mean(on)*100
let topp = vecmax(on*v(outp))
let topn = vecmax(on*v(outn))
let botp = -vecmax(-(on*v(outp) + (1 - on)*9))
let botn = -vecmax(-(on*v(outn) + (1 - on)*9))
let top = topp*(topp le topn) + topn*(topp gt topn)
let bottom = botp*(botp ge botn) + botn*(botp lt botn)
let swing = (top - bottom)/supply*100
echo "outputs from $&bottom V to $&top V, duty $&duty % and $&dutyn %"
echo "cin_ff = $&ac1.cin"
echo "idd_ma = $&idd"
echo "swing_pct = $&swing"
echo "duty_pct = $&duty"

* disabled: en falls at 1 ns with the tank at rest, current read after 2 us
alter @vtp[sin] = [ 0.6 0 2.5g ]
alter @vtn[sin] = [ 0.6 0 2.5g ]
alter @ven[pwl] = [ 0 $&supply 1n $&supply 1.1n 0 ]
save i(vdd) v(en)
* trapezoidal integration rings in the supply current once the steps grow long
option method=gear
tran 1n 2u
let ioff = -i(vdd)[length(i(vdd)) - 1]*1e6
let enoff = v(en)[length(v(en)) - 1]
echo "en at $&enoff V at the end of the disabled run"
echo "off_ua = $&ioff"
.endc
.end
