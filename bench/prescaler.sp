prescaler: tank drive through vinmode_lobuf into vinmode_tspc, stepped in frequency
vbuf vbuf 0 {vdd}
vdiv vdiv 0 {vdd}
ven en 0 {vdd}

* tank: 100 mV a side in antiphase through 60 ohm
vtp tp 0 dc 0.6 sin(0.6 0.1 2g)
vtn tn 0 dc 0.6 sin(0.6 -0.1 2g)
rtp tp inp 60
rtn tn inn 60

xb inp inn clk spare en vbuf 0 vinmode_lobuf
xt clk en pre vdiv 0 vinmode_tspc

* the other side drives a copy of the first stage's clock input
xd spare vdiv vdiv vdiv 0 0 0 vdiv 0 vinmode_tspc_clock

* logic input: 1 kohm and a flop input with its wire
rl pre prel 1k
cl prel 0 5f

.control
set num_threads=1
set passing = 1
set fmax = 0
set idd = none
set ibuf = none

* each step: 32 cycles to settle, then 64 cycles (four output periods) judged
foreach f 2.0e9 2.3e9 2.5e9 2.7e9 2.9e9 3.1e9 3.3e9 3.5e9
  alter @vtp[sin] = [ 0.6 0.1 $f ]
  alter @vtn[sin] = [ 0.6 -0.1 $f ]
  let stop = 96/$f
  let start = 32/$f
  save v(pre) v(vdiv) i(vdiv) i(vbuf)
  tran 5p $&stop
  linearize v(pre) v(vdiv) i(vdiv) i(vbuf)
  let n = length(time)
  let w = time ge start
  let supply = v(vdiv)[0]
  let hi = supply/2
  set supply = "$&supply"
  let a = v(pre)[0,n-2]
  let b = v(pre)[1,n-1]
  let rise = (a lt hi)*(b ge hi)*w[1,n-1]
  let edges = mean(rise)*length(rise)
  let cross = time[0,n-2] + (time[1,n-1] - time[0,n-2])*(hi - a)/(b - a + (1 - rise))
* every rising edge must keep one phase of the 16-cycle output period
  let phase = cross*$f/16
  let phase = phase - floor(phase)
  let shifted = phase + 0.5 - floor(phase + 0.5)
  let spread1 = vecmax(rise*phase) + vecmax(-(rise*phase + (1 - rise)*9))
  let spread2 = vecmax(rise*shifted) + vecmax(-(rise*shifted + (1 - rise)*9))
  let spread = 16*(spread1*(spread1 le spread2) + spread2*(spread1 gt spread2))
  let good = (edges gt 3.5)*(spread lt 0.5)
  echo "step $f Hz: $&edges rising edges in 64 cycles, edge phase spread $&spread input cycles"
  if good eq 0
    set passing = 0
  end
  if $passing eq 1
    set fmax = $f
  end
  if $f eq 2.5e9
    let idd = -mean(w*i(vdiv))/mean(w)*1e3
    let ibuf = -mean(w*i(vbuf))/mean(w)*1e3
    set idd = "$&idd"
    set ibuf = "$&ibuf"
  end
  destroy all
end

* disabled: en falls at 1 ns with the tank at rest, divider current read after 2 us
alter @vtp[sin] = [ 0.6 0 2g ]
alter @vtn[sin] = [ 0.6 0 2g ]
alter @ven[pwl] = [ 0 $supply 1n $supply 1.1n 0 ]
save i(vdiv) v(pre)
* trapezoidal integration rings in the supply current once the steps grow long
option method=gear
tran 1n 2u
let ioff = -i(vdiv)[length(i(vdiv)) - 1]*1e6
let preoff = v(pre)[length(v(pre)) - 1]
echo "pre at $&preoff V at the end of the disabled run"

let highest = $fmax/1e9
echo "fmax_ghz = $&highest"
echo "idd_ma = $idd"
echo "lobuf_ma = $ibuf"
echo "off_ua = $&ioff"
.endc
.end
