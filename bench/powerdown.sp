powerdown: supply current of the whole ip with en low and refclk running
* the logic is its synthesised kit cells (build/logic/vinmode_cal.spice, by make logic)
* on its own supply source, so the bench splits the current between the analog top
* and the logic. en low resets the logic to code 16 with both pairs open, and its
* outputs drive the analog top's pins through the cells' own drive
.include spice/vinmode.sp
.include build/logic/vinmode_cal.spice

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* refclk 32 mhz, 200 ps edges, through 1 kohm
* it starts once the analog top's junctions have settled, 4 cycles ahead of the
* window: each cycle costs the logic's 5000 transistors about 20 time steps
vrefclk refclk_source 0 pulse(0 {vdd} 1.85u 200p 200p 15.425n 31.25n)
rrefclk refclk_source refclk 1k

* en low; band, win and tgt held at the high band's short search of 2440 mhz
ren 0 en 1k
vhigh high 0 {vdd}
rband high band 1k
rwin 0 win 1k
rt11 high t11 1k
rt10 0 t10 1k
rt9 0 t9 1k
rt8 high t8 1k
rt7 high t7 1k
rt6 0 t6 1k
rt5 0 t5 1k
rt4 0 t4 1k
rt3 high t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k

* the ip: analog top and logic, with the divider's load on the lo pins
xdut vdd 0 en even_on odd_on b4 b3 b2 b1 b0 lo_p lo_n pre vinmode
xlogic refclk pre en band win t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b4 b3 b2 b1 b0
+ even_on odd_on done vdd_logic 0 vinmode_cal
xloadp lo_p 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xloadn lo_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
cdone done 0 20f

* gear: junction charge settles slowly and trapezoidal rings on it
.options method=gear klu

.control
set num_threads=1
let from = 1.975u
save i(vsupply) i(vlogic) v(b4) v(b0) v(even_on) v(odd_on) v(done) v(pre)
tran 1n 2.1u 0 50n

* trapezoidal average over the last 4 refclk cycles
let n = length(time)
let t = time
let dt = t[1,n-1] - t[0,n-2]
let te = t[1,n-1]
let inside = te gt from
if mean(inside)*(n-1) < 5
  echo "powerdown: too few points in the window"
  quit 1
end
let ia = -i(vsupply)
let il = -i(vlogic)
let amid = (ia[1,n-1] + ia[0,n-2])/2
let lmid = (il[1,n-1] + il[0,n-2])/2
let analog_ua = 1e6*mean(amid*dt*inside)/mean(dt*inside)
let logic_ua = 1e6*mean(lmid*dt*inside)/mean(dt*inside)
let idd_ua = analog_ua + logic_ua

* the reset state: code 16, both pairs open, done low, pre held low
let vh = 0.9*@vhigh[dc]
let vl = 0.1*@vhigh[dc]
let wrong = 0
if minimum(v(b4)) < vh
  let wrong = wrong + 1
end
if maximum(v(b0)) > vl
  let wrong = wrong + 1
end
if maximum(v(even_on)) > vl
  let wrong = wrong + 1
end
if maximum(v(odd_on)) > vl
  let wrong = wrong + 1
end
if maximum(v(done)) > vl
  let wrong = wrong + 1
end
if maximum(v(pre)) > vl
  let wrong = wrong + 1
end
if wrong > 0
  echo "powerdown: $&wrong outputs away from the reset state"
  quit 1
end

echo "analog_ua = $&analog_ua"
echo "logic_ua = $&logic_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
