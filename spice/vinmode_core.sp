.subckt vinmode_core ap an bp bn b4 b3 b2 b1 b0 even_on odd_on vdd vss
* core a
xgma ap an vss vinmode_gm
xbanka ap an b4 b3 b2 b1 b0 vbias vdd vss vinmode_bank

* polarity switches and mode capacitors on the axis
xpol ap an bp bn even_on odd_on vdd vss vinmode_polsw
xbias even_on odd_on vbias vdd vss vinmode_platebias

* core b, mirror of core a
xbankb bp bn b4 b3 b2 b1 b0 vbias vdd vss vinmode_bank
xgmb bp bn vss vinmode_gm

* fixed tank capacitance: inverted lvt channels, gate at vdd, so it moves little with corner
xfap ap vdd ap vss sky130_fd_pr__nfet_01v8_lvt w=57 l=1 nf=10 ad=8.265 as=9.918 pd=2.9 ps=14.34
xfan an vdd an vss sky130_fd_pr__nfet_01v8_lvt w=57 l=1 nf=10 ad=8.265 as=9.918 pd=2.9 ps=14.34
xfbp bp vdd bp vss sky130_fd_pr__nfet_01v8_lvt w=57 l=1 nf=10 ad=8.265 as=9.918 pd=2.9 ps=14.34
xfbn bn vdd bn vss sky130_fd_pr__nfet_01v8_lvt w=57 l=1 nf=10 ad=8.265 as=9.918 pd=2.9 ps=14.34

.ends
