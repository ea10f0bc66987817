.subckt vinmode_gm p n vss
* 36 fingers of 5 um: 1.4 mA a side near weak inversion (gm/id about 18 at tt), rest near 0.65 v
xm1 p n vss vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=36 ad=26.1 as=27.55 pd=10.44 ps=21.02
xm2 n p vss vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=36 ad=26.1 as=27.55 pd=10.44 ps=21.02
.ends
