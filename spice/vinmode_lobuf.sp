.subckt vinmode_lobuf_inv a y vp vn
* unit inverter: every gain stage is built from it, so trip points match
* p three times n: equal large-signal pull-up and pull-down at ss_cold
* 0.85 um n: the six stages idle at their trip points, and this size holds the buffer to 0.8 ma at tt
xn y a vn vn sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
xp y a vp vp sky130_fd_pr__pfet_01v8_lvt w=2.55 l=0.35 nf=1 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
.ends

.subckt vinmode_lobuf_amp in out fb vp vn vss
* ac-coupled inverter held at its trip point; the parent ties fb to out
xc in g sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* about 48 kohm: the bias loop crosses over near 300 MHz, far below the signal
xr fb g vss sky130_fd_pr__res_high_po w=0.35 l=50
xi g out vp vn vinmode_lobuf_inv
* wire load estimate
cw out vss 0.3f
.ends

.subckt vinmode_lobuf_side in out a1 f1 a2 f2 a3 f3 enb vdd vdrv vlo vss
* three self-biased stages, so offsets do not build up along the chain
xa1 in a1 f1 vdd vlo vss vinmode_lobuf_amp
xa2 a1 a2 f2 vdd vlo vss vinmode_lobuf_amp
xa3 a2 a3 f3 vdd vlo vss vinmode_lobuf_amp
xi4 a3 a4 vdrv vss vinmode_lobuf_inv
* driver: 30 fF rail to rail at 2.7 GHz at ss_cold, no larger, as its gate load slows the pre-driver;
* standard pmos for its drive per gate capacitance
xdn out a4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xdp out a4 vdrv vdrv sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* output low while disabled
xdl out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wire load estimate
cw4 a4 vss 0.3f
cwo out vss 2f
.ends

.subckt vinmode_lobuf_rails en enb vdd vdrv vlo vss
xen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* gain stages of both sides share one footer, where their signal currents cancel;
* 20 mV across it at ff_hot
xft vlo en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xcl vlo vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* disabled: lift the footer node so that every gain node settles at vdd at once
xpu vlo en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* drivers behind an hvt header, as lvt and standard pmos leak too much at ff_hot;
* it droops under 70 mV at ss_cold with its decoupling
xhd vdrv enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcd vdrv vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends

.subckt vinmode_lobuf inp inn outp outn en vdd vss
xr en enb vdd vdrv vlo vss vinmode_lobuf_rails
* five inversions: inp gives outn
xsp inp outn ap1 ap1 ap2 ap2 ap3 ap3 enb vdd vdrv vlo vss vinmode_lobuf_side
xsn inn outp an1 an1 an2 an2 an3 an3 enb vdd vdrv vlo vss vinmode_lobuf_side
.ends
