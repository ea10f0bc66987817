bank unit: differential capacitance and Q, on and off
.include spice/vinmode_bank_unit.sp
vdd vdd 0 {vdd}
von bon 0 {vdd}
voff boff 0 0
vcm cm 0 0.65
* on unit
rp1 cm p1 1g
rn1 cm n1 1g
iin1 0 p1 dc 0 ac 1
iip1 n1 0 dc 0 ac 1
xon p1 n1 bon boff 0 vinmode_bank_unit
* off unit
rp2 cm p2 1g
rn2 cm n2 1g
iin2 0 p2 dc 0 ac 1
iip2 n2 0 dc 0 ac 1
xoff p2 n2 boff bon 0 vinmode_bank_unit
.control
set num_threads=1
ac lin 3 2e9 2.5e9 3e9
let zon = v(p1)-v(n1)
let zoff = v(p2)-v(n2)
let con = -1/(2*pi*frequency*imag(zon))
let coff = -1/(2*pi*frequency*imag(zoff))
let qon = -imag(zon)/real(zon)
let qoff = -imag(zoff)/real(zoff)
let con_ff = con[1]*1e15
let coff_ff = coff[1]*1e15
let ratio = con[1]/coff[1]
let qon25 = qon[1]
let qoff25 = qoff[1]
echo "con_ff = $&con_ff"
echo "coff_ff = $&coff_ff"
echo "ratio = $&ratio"
echo "q_on = $&qon25"
echo "q_off = $&qoff25"
.endc
.end
