locking: polarity locking range, core a detuned by a mim worth n bank units, both bands, code 16
.include spice/vinmode.sp
* the ruler unit below: the core is drawn, so its children are no cells of their own
.include spice/vinmode_bank_unit.sp

* side of the detuning mim, set by the control block for each n
.param wdet=10

vdd vdd 0 {vdd}
ven enp 0 {vdd}
ren enp en 1k

* the whole analog top, loaded as in the coverage bench
xdut vdd 0 en even_on odd_on b4 b3 b2 b1 b0 lo_p lo_n pre vinmode
xloadp lo_p 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xloadn lo_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
rpre pre pre_in 1k
cpre pre_in 0 5f

* logic outputs through 1 kohm; code 16
vev ev 0 0
vod od 0 0
rev ev even_on 1k
rod od odd_on 1k
vc4 c4 0 {vdd}
rc4 c4 b4 1k
rb3 b3 0 1k
rb2 b2 0 1k
rb1 b1 0 1k
rb0 b0 0 1k

* the detuning: one kit mim across core a's tank
xdet xdut.ap xdut.an sky130_fd_pr__cap_mim_m3_1 w={wdet} l={wdet}

* rulers, apart from the oscillator: an on bank unit driven as in the bank bench,
* and two square mims, 10 and 30 um, that give the mim's area and edge capacitance
vcm cm 0 0.65
von bon 0 {vdd}
voff boff 0 0
rpu cm up 1g
rnu cm un 1g
iup 0 up dc 0 ac 1
iun un 0 dc 0 ac 1
xunit up un bon boff 0 vinmode_bank_unit
rm1 cm m1 1g
im1 0 m1 dc 0 ac 1
xm1 m1 cm sky130_fd_pr__cap_mim_m3_1 w=10 l=10
rm3 cm m3 1g
im3 0 m3 dc 0 ac 1
xm3 m3 cm sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* start: 0.3 pC into core a's tank from the operating point, as in the coverage bench;
* core b starts at rest and is pulled into the commanded polarity by the closed pair
ikick xdut.an xdut.ap pwl(0 0 10p 3m 110p 3m 120p 0)
.options klu

.control
set num_threads=1
let vsup = @vdd[dc]

* the rulers at each band's frequency at code 16: 1.8 and 2.45 ghz. their results
* are copied to the constant plot, which outlives the transients
let cu = vector(2)*0
let area = vector(2)*0
let edge = vector(2)*0
save up un m1 m3
ac lin 3 1.8g 3.1g
set rulers = $curplot
let cunit = real(-1/(2*pi*frequency*imag(v(up) - v(un))))
let c10 = real(-1/(2*pi*frequency*imag(v(m1))))
let c30 = real(-1/(2*pi*frequency*imag(v(m3))))
* c(w) = area*w^2 + edge*w, w in um
let area_w = (c30 - 3*c10)/600
let edge_w = (c10 - 100*area_w)/10
setplot const
let cu[0] = {$rulers}.cunit[0]
let cu[1] = {$rulers}.cunit[1]
let area[0] = {$rulers}.area_w[0]
let area[1] = {$rulers}.area_w[1]
let edge[0] = {$rulers}.edge_w[0]
let edge[1] = {$rulers}.edge_w[1]
let cu_low = cu[0]*1e15
let cu_high = cu[1]*1e15
if cu_low < 5 | cu_low > 40 | cu_high < 5 | cu_high > 40 | area[0] <= 0 | area[1] <= 0
  echo "locking: ruler failed: unit $&cu_low, $&cu_high fF"
  quit 1
end
echo "locking: an on unit is $&cu_low fF at 1.8 GHz, $&cu_high fF at 2.45 GHz"
destroy all

* detuning in bank units: 2 is the budget; the rest bracket 15 degrees, which lies between
* 32 and 96 units in both bands at ss_cold. the post script interpolates linearly: against
* steps of 16 units it reads 0.4 unit apart on the schematic (8 to 128 units, 10 runs a band)
set units = ( 2 32 48 64 96 )
foreach b 0 1
  if $b = 0
    set band = low
  else
    set band = high
  end
  foreach n $units
    let ctarget = $n*cu[$b]
    let w = (sqrt(edge[$b]^2 + 4*area[$b]*ctarget) - edge[$b])/(2*area[$b])
    let cff = ctarget*1e15
    echo "locking: $band band, $n units, $&cff fF: mim $&w um square"
    alterparam wdet = $&w
    * reset also clears the save list and the bound on time points, which a step that
    * collapses would otherwise never meet (about 1420 points at 10 ps)
    reset
    save xdut.ap xdut.an xdut.bp xdut.bn
    stop after 2500
    alter vev dc = vsup*(1 - $b)
    alter vod dc = vsup*$b
    * 14 ns: the post script reads the last 12 cycles, settled after 5 ns. 10 ps steps:
    * both cores see the same step, and 5 ps moves the phase error by under 0.05 degree
    tran 10p 14n 0 10p
    let rows = length(time)
    let reached = time[rows - 1]
    if rows < 1300 | reached < 13.999e-9
      echo "locking: $band band, $n units: the transient stopped at $&reached s after $&rows time points"
      quit 1
    end
    wrdata lock_{$band}_{$n}.txt v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn)
    destroy all
  end
end
.endc
.end
