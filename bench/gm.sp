gm: the pairs' rest voltage and small-signal loop gain, code 16, each band
* the loop gain is an estimate: the tank's loss is read from an .ac with en low, where
* the pairs are off and the tank rests at 0 v, and taken as the loss at the running bias;
* with en high the same .ac reads the tank's loss less the pairs' gm/2.
* The tank's differential capacitance a core comes from the susceptance at 0.95 and 1.05
* of the band's centre with en high: B*w = w^2*C - 1/L, two points give C and L.
* The pair's own differential capacitance needs its devices' operating point, which only
* the schematic form names (xgma.xm1): with --schematic add --at core_schematic=1. It is
* (cgg + cgso + capbd)/2 + 2*cgdo of one device: gate and drain junction to ground on
* each node in series across the tank, and both devices' gate-drain overlap across it.
.param core_schematic=0
.csparam pair_probe = {core_schematic}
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
let ctank = vector(2)
let cpair = vector(2)
let ct = 0
let cp = 0
let bws = vector(2)
let ws = vector(2)
let side = 0
let fs = 0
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
  if pair_probe = 1
    let cp = (@m.xdut.xcore.xgma.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xcore.xgma.xm1.msky130_fd_pr__nfet_01v8_lvt[cgso] + @m.xdut.xcore.xgma.xm1.msky130_fd_pr__nfet_01v8_lvt[capbd])/2 + 2*@m.xdut.xcore.xgma.xm1.msky130_fd_pr__nfet_01v8_lvt[cgdo]
    let cpair[band] = cp
  end
  destroy all
  * the susceptance times w at 0.95 and 1.05 of the centre, en high
  let side = 0
  while side < 2
    let fs = centre[band]*(0.95 + 0.1*side)
    ac lin 1 $&fs $&fs
    let bws[side] = imag(1 / (v(xdut.ap) - v(xdut.an)))*2*pi*fs
    let ws[side] = 2*pi*fs
    destroy all
    let side = side + 1
  end
  let ct = (bws[1] - bws[0])/(ws[1]^2 - ws[0]^2)
  let ctank[band] = ct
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
  echo "gm: band $&band: rest $&r V, tank $&g_off S, running $&g_on S, tank capacitance $&ct F"
  if ct <= 0
    echo "gm: band $&band: tank capacitance $&ct F from the susceptance fit"
    quit 1
  end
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
let low_tank_pf = ctank[0]*1e12
let high_tank_pf = ctank[1]*1e12
echo "low_tank_pf = $&low_tank_pf"
echo "high_tank_pf = $&high_tank_pf"
if pair_probe = 1
  let low_pair_share = cpair[0]/ctank[0]
  let high_pair_share = cpair[1]/ctank[1]
  let pair_pf = cpair[0]*1e12
  echo "pair_pf = $&pair_pf"
  echo "low_pair_share = $&low_pair_share"
  echo "high_pair_share = $&high_pair_share"
end
.endc
.end
