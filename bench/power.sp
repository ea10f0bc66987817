power: supply power of the analog top running at code 16, each band
* the logic's own power comes from its flow and is not included here; the logic's
* pins are driven from ideal levels through 1 kohm, so their current is not counted
.include spice/vinmode.sp

vsupply vdd 0 {vdd}

* en and the logic's outputs through 1 kohm: code 16, one pair closed
ven en_source 0 {vdd}
ren en_source en 1k
vev ev 0 0
vod od 0 0
rev ev even_on 1k
rod od odd_on 1k
vc4 c4 0 {vdd}
rc4 c4 b4 1k
rc3 0 b3 1k
rc2 0 b2 1k
rc1 0 b1 1k
rc0 0 b0 1k

* the ip, the divider's input load on lo, the logic's input on pre
xdut vdd 0 en even_on odd_on b4 b3 b2 b1 b0 lo_p lo_n pre vinmode
xloadp lo_p 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xloadn lo_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
rpre pre pre_in 1k
cpre pre_in 0 5f

* start near full amplitude; the closed pair sets core b
.ic v(xdut.ap)=0.95 v(xdut.an)=0.35
.options klu

.control
set num_threads=1
let vsup = @vsupply[dc]
let half = vsup/2
let settle = 25n
let low_mw = 0
let high_mw = 0
save i(vsupply) pre xdut.ap xdut.an
foreach band 0 1
  if $band = 0
    alter vev dc = vsup
    alter vod dc = 0
  else
    alter vev dc = 0
    alter vod dc = vsup
  end
  tran 20p 60n 0 20p
  let n = length(time)
  let t = time
  let above = v(pre) gt half
  * rising edges of pre after start-up has settled
  let rise = (above[1,n-1] - above[0,n-2]) gt 0.5
  let te = t[1,n-1]
  let late = rise*(te gt settle)
  let edges = mean(late)*(n-1)
  if edges < 2.5
    echo "power: pre made too few edges in band $band"
    quit 1
  end
  let ta = vecmin(te + 1 - late)
  let tb = vecmax(te*late)
  * supply current, trapezoidal average over whole prescaler periods
  let dt = t[1,n-1] - t[0,n-2]
  let isup = -i(vsupply)
  let imid = (isup[1,n-1] + isup[0,n-2])/2
  let inside = (te gt ta) & (te le tb)
  let iavg = mean(imid*dt*inside)/mean(dt*inside)
  let mw = 1e3*iavg*vsup
  let f_ghz = 16*(edges - 1)/(tb - ta)/1e9
  let vd = v(xdut.ap) - v(xdut.an)
  let amp = vecmax(vd*(time gt tb - 10n))
  let amp1 = vecmax(vd*(time gt settle - 10n)*(time lt settle))
  let periods = edges - 1
  echo "band $band: $&f_ghz GHz, $&periods periods from $&ta s to $&tb s, peak ap-an $&amp1 V before and $&amp V at end, $&mw mW"
  if $band = 0
    let low_mw = mw
  else
    let high_mw = mw
  end
  destroy all
end
let supply_mw = low_mw
if high_mw > low_mw
  let supply_mw = high_mw
end
echo "low_mw = $&low_mw"
echo "high_mw = $&high_mw"
echo "supply_mw = $&supply_mw"
.endc
.end
