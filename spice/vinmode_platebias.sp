.subckt vinmode_platebias even_on odd_on vbias vlow vdd vss
* the off units' plates rest near 0.56 vdd, the middle of their swing, so no
* terminal pair of a bank switch leaves the supply range (vdd rest reached 2.7 v);
* the on units' plates rest at vlow, 0.11 vdd, clear of their ripple below ground

* divider, nine equal segments of the bank unit's resistor: 4 up, 5 down
xrt1 vdd t1 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrt2 t1 t2 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrt3 t2 t3 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrt4 t3 vbias vss sky130_fd_pr__res_high_po w=0.35 l=45
xrb1 vbias b1 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrb2 b1 b2 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrb3 b2 b3 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrb4 b3 vlow vss sky130_fd_pr__res_high_po w=0.35 l=45
xrb5 vlow foot vss sky130_fd_pr__res_high_po w=0.35 l=45

* footer: the divider draws only while a pair is closed, about 4 ua at tt; in
* power-down the plates rest at vdd with no swing
xfe foot even_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfo foot odd_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling: 20 ns with the divider, well inside the 250 ns settle before the band check
xcd vbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcl vlow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
