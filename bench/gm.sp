gm: the pairs' rest voltage and small-signal loop gain, code 16, each band
* the loop gain is an estimate: the tank's loss is read from an .ac with en low, where
* the pairs are off and the tank rests at 0 v, and taken as the loss at the running bias;
* with en high the same .ac reads the tank's loss less the pairs' gm/2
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

* the ip with its loads
xdut vdd 0 en even_on odd_on b4 b3 b2 b1 b0 lo_p lo_n pre vinmode
xloadp lo_p 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xloadn lo_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
rpre pre pre_in 1k
cpre pre_in 0 5f

* test currents across both cores in the mode's phase, open in the .op
iprobe_a xdut.an xdut.ap dc 0 ac 1
iprobe_b xdut.bn xdut.bp dc 0 ac 1

.control
set num_threads=1
let vsup = @vsupply[dc]
let rest = vector(2)
let gain = vector(2)
let centre = vector(2)
let centre[0] = 1.8e9
let centre[1] = 2.44e9
* results live in the const plot, which destroy all keeps
let g_on = 0
let g_off = 0
let r = 0
let fc = 0
let band = 0
while band < 2
  if band = 0
    alter vev dc = vsup
    alter vod dc = 0
    alter iprobe_b acphase = 0
  else
    alter vev dc = 0
    alter vod dc = vsup
    alter iprobe_b acphase = 180
  end
  alter ven dc = vsup
  op
  let r = v(xdut.ap)
  let rest[band] = r
  destroy all
  let fc = centre[band]
  ac lin 1 $&fc $&fc
  let g_on = real(1 / (v(xdut.ap) - v(xdut.an)))
  destroy all
  alter ven dc = 0
  ac lin 1 $&fc $&fc
  let g_off = real(1 / (v(xdut.ap) - v(xdut.an)))
  destroy all
  if g_off <= 0 | g_on >= 0
    echo "gm: band $&band: tank conductance $&g_off S with en low, $&g_on S with en high: no loop gain read"
    quit 1
  end
  let gain[band] = 1 - g_on / g_off
  echo "gm: band $&band: rest $&r V, tank $&g_off S, running $&g_on S"
  let band = band + 1
end
let low_rest_v = rest[0]
let high_rest_v = rest[1]
let low_loop_gain = gain[0]
let high_loop_gain = gain[1]
echo "low_rest_v = $&low_rest_v"
echo "high_rest_v = $&high_rest_v"
echo "low_loop_gain = $&low_loop_gain"
echo "high_loop_gain = $&high_loop_gain"
.endc
.end
