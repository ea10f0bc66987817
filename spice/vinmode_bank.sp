.subckt vinmode_bank p n b4 b3 b2 b1 b0 vbias vlow vdd vss
* inverted bits for the units' bias resistors, high at vbias and low at vlow, where an off
* and an on unit's plates rest
xin0 bb0 b0 vlow vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip0 bb0 b0 vbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1 bb1 b1 vlow vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip1 bb1 b1 vbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2 bb2 b2 vlow vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip2 bb2 b2 vbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin3 bb3 b3 vlow vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip3 bb3 b3 vbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin4 bb4 b4 vlow vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip4 bb4 b4 vbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0
xu0 p n b0 bb0 vss vinmode_bank_unit
* bit 1
xu1a p n b1 bb1 vss vinmode_bank_unit
xu1b p n b1 bb1 vss vinmode_bank_unit
* bit 2
xu2a p n b2 bb2 vss vinmode_bank_unit
xu2b p n b2 bb2 vss vinmode_bank_unit
xu2c p n b2 bb2 vss vinmode_bank_unit
xu2d p n b2 bb2 vss vinmode_bank_unit
* bit 3
xu3_0 p n b3 bb3 vss vinmode_bank_unit
xu3_1 p n b3 bb3 vss vinmode_bank_unit
xu3_2 p n b3 bb3 vss vinmode_bank_unit
xu3_3 p n b3 bb3 vss vinmode_bank_unit
xu3_4 p n b3 bb3 vss vinmode_bank_unit
xu3_5 p n b3 bb3 vss vinmode_bank_unit
xu3_6 p n b3 bb3 vss vinmode_bank_unit
xu3_7 p n b3 bb3 vss vinmode_bank_unit
* bit 4
xu4_0 p n b4 bb4 vss vinmode_bank_unit
xu4_1 p n b4 bb4 vss vinmode_bank_unit
xu4_2 p n b4 bb4 vss vinmode_bank_unit
xu4_3 p n b4 bb4 vss vinmode_bank_unit
xu4_4 p n b4 bb4 vss vinmode_bank_unit
xu4_5 p n b4 bb4 vss vinmode_bank_unit
xu4_6 p n b4 bb4 vss vinmode_bank_unit
xu4_7 p n b4 bb4 vss vinmode_bank_unit
xu4_8 p n b4 bb4 vss vinmode_bank_unit
xu4_9 p n b4 bb4 vss vinmode_bank_unit
xu4_10 p n b4 bb4 vss vinmode_bank_unit
xu4_11 p n b4 bb4 vss vinmode_bank_unit
xu4_12 p n b4 bb4 vss vinmode_bank_unit
xu4_13 p n b4 bb4 vss vinmode_bank_unit
xu4_14 p n b4 bb4 vss vinmode_bank_unit
xu4_15 p n b4 bb4 vss vinmode_bank_unit
.ends
