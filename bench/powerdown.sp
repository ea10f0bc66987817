powerdown: supply current of the analog top with en low
* the logic as synthesised kit cells is not available yet, so its leakage is not
* included: its driven pins are held low through 1 kohm, and b4 is tried both low and
* high (the logic resets to code 16 while en is low); the worse is printed
.include spice/vinmode.sp

vsupply vdd 0 {vdd}

* refclk 32 mhz, 200 ps edges, through 1 kohm to the logic's clock pin
vrefclk refclk_source 0 pulse(0 {vdd} 0 200p 200p 15.425n 31.25n)
rrefclk refclk_source refclk 1k

* en and the logic's outputs held low through 1 kohm
ren 0 en 1k
rev 0 even_on 1k
rod 0 odd_on 1k
vc4 c4 0 0
rc4 c4 b4 1k
rc3 0 b3 1k
rc2 0 b2 1k
rc1 0 b1 1k
rc0 0 b0 1k

* the ip with its loads
xdut vdd 0 en even_on odd_on b4 b3 b2 b1 b0 lo_p lo_n pre vinmode
xloadp lo_p 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xloadn lo_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
rpre pre pre_in 1k
cpre pre_in 0 5f

* gear: junction charge settles slowly and trapezoidal rings on it
.options method=gear klu

.control
set num_threads=1
let vsup = @vsupply[dc]
let idd_ua = 0
let stop = 2.1u
let from = 2u
foreach code 0 16
  if $code = 16
    alter vc4 dc = vsup
  end
  save i(vsupply)
  tran 1n 2.1u 0 10n
  * trapezoidal average over the last 100 ns
  let n = length(time)
  let t = time
  let dt = t[1,n-1] - t[0,n-2]
  let te = t[1,n-1]
  let isup = -i(vsupply)
  let imid = (isup[1,n-1] + isup[0,n-2])/2
  let inside = te gt from
  if mean(inside)*(n-1) < 5
    echo "powerdown: too few points in the window at code $code"
    quit 1
  end
  let ua = 1e6*mean(imid*dt*inside)/mean(dt*inside)
  let ua_start = 1e6*isup[0]
  echo "code $code: $&ua uA over the last 100 ns, $&ua_start uA at the start"
  if ua > idd_ua
    let idd_ua = ua
  end
  destroy all
end
echo "idd_ua = $&idd_ua"
.endc
.end
