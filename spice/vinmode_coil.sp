* the coil is an ideal lumped model on purpose: magic extracts no inductance and
* the coil lies outside the drawn core. series and shunt resistors give each
* section q = 10 within 4% from 1.6 to 2.7 ghz (rs = w0*l/20, rp = 20*w0*l,
* w0 = 2*pi*2.07 ghz). k couples each l1 with its vertical partner of the same
* core, subtracting; k2 couples each l1 with its own half of l2, adding.
* l_odd = 2*l1*(1-k), l_even = 2*l1*(1-k) + 2*l2 + 8*k2*sqrt(l1*l2/2)
.subckt vinmode_coil ap an bp bn ct l1=3.548n l2=1.317n k=0.3 k2=0.3
.param w0 = {2*3.14159265*2.07e9}
.param rs1 = {w0*l1/20} rp1 = {20*w0*l1}
.param rs2 = {w0*l2/40} rp2 = {10*w0*l2}

* four l1 sections
lap ap xap {l1}
rap xap t {rs1}
rpap ap t {rp1}
lbp bp xbp {l1}
rbp xbp t {rs1}
rpbp bp t {rp1}
lan an xan {l1}
ran xan m {rs1}
rpan an m {rp1}
lbn bn xbn {l1}
rbn xbn m {rs1}
rpbn bn m {rp1}

* centre trace, two halves of l2
lt t xt {l2/2}
rt xt ct {rs2}
rpt t ct {rp2}
lm ct xm {l2/2}
rm xm m {rs2}
rpm ct m {rp2}

* couplings
* sections run ap-t, bp-t, an-m, bn-m and ct-m, so the an and bn sections carry
* the mode current against their orientation and take the opposite sign to add
ka lap lan {k}
kb lbp lbn {k}
kat lap lt {k2}
kbt lbp lt {k2}
kam lan lm {-k2}
kbm lbn lm {-k2}
.ends
