.subckt vinmode_platebias even_on odd_on vbias vlow vdd vss
* the off units' plates rest near 0.56 vdd, the middle of their swing, so no
* terminal pair of a bank switch leaves the supply range (vdd rest reached 2.7 v);
* the on units' plates rest at vlow, 0.11 vdd, clear of their ripple below ground

* divider, nine segments of about 11 kohm: 4 up to vbias, 4 down to the switches, 1 under vlow.
* 18.6 ua at tt while a pair is closed; vbias comes down from vdd with about 80 ns at code 16
xrt1 vdd t1 vss sky130_fd_pr__res_high_po w=0.35 l=10
xrt2 t1 t2 vss sky130_fd_pr__res_high_po w=0.35 l=10
xrt3 t2 t3 vss sky130_fd_pr__res_high_po w=0.35 l=10
xrt4 t3 vbias vss sky130_fd_pr__res_high_po w=0.35 l=10
xrb1 vbias b1 vss sky130_fd_pr__res_high_po w=0.35 l=10
xrb2 b1 b2 vss sky130_fd_pr__res_high_po w=0.35 l=10
xrb3 b2 b3 vss sky130_fd_pr__res_high_po w=0.35 l=10
xrb4 b3 mid vss sky130_fd_pr__res_high_po w=0.35 l=10
xrb5 vlow vss vss sky130_fd_pr__res_high_po w=0.35 l=10

* switches above vlow: in power-down the divider draws nothing, vbias rests at vdd and vlow
* at vss, so the on units' plates need not be pulled down from vdd at wake
xfe mid even_on vlow vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfo mid odd_on vlow vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling
xcd vbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcl vlow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
