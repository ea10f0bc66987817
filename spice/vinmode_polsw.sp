.subckt vinmode_polsw ap an bp bn even_on odd_on vdd vss
* complements, strong and decoupled: the gates' channel charge kicks these lines with the
* tank's second harmonic, and any excursion past a rail adds to a device's terminal voltage
xie even_off even_on vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpe even_off even_on vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
xio odd_off odd_on vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpo odd_off odd_on vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
xdeon even_on vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdeoff even_off vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdoon odd_on vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdooff odd_off vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* in-phase pairs ap-bp, an-bn: lvt, 10 fingers of 4 um; they only force the mode, no mode current flows
xne1 ap even_on bp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
xpe1 ap even_off bp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
xne2 an even_on bn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
xpe2 an even_off bn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48

* antiphase pairs ap-bn, an-bp
xno1 ap odd_on bn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
xpo1 ap odd_off bn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
xno2 an odd_on bp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
xpo2 an odd_off bp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48

* mode capacitors, loaded only in antiphase: narrow the high band's relative range.
* each is two halves facing opposite ways, so every tank node carries one bottom plate
xcxp1 ap bp sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0
xcxp2 bp ap sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0
xcxn1 an bn sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0
xcxn2 bn an sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0

.ends
