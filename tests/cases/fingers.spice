* three fingers of one device, two facing each way, a lone device and a capacitor
.subckt pair p n vss
X0 p n vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X1 vss n p vss sky130_fd_pr__nfet_01v8_lvt ad=3 pd=8 as=4 ps=10 w=5 l=0.15
X2 p n vss vss sky130_fd_pr__nfet_01v8_lvt ad=5 pd=12 as=6 ps=14 w=5 l=0.15
X3 n p vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X4 p n vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=0.3
C0 p vss 1.5f
.ends
