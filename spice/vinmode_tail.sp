.subckt vinmode_tail vdd vss en ct

* enable inverse
xinverter_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pulls the 3 pf switch gate in about 1 ns
xinverter_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* supply switch
* the lvt mirror alone would leak about 6 ua at ff_hot with its gate at vdd,
* so a standard-vt switch at l = 0.5, under 1 na there, opens its source
xswitch rail en_b vdd vdd sky130_fd_pr__pfet_01v8 w=900 l=0.5 nf=90 ad=130.5 as=131.95 pd=926.1 ps=938.98 ; about 0.1 v drop at 5 to 9 ma

* reference
xresistor rail nbias vss sky130_fd_pr__res_high_po w=5.64 l=14.5 ; 0.9 ma at tt: the chain's noise reaches ct times the mirror's ratio, so the ratio is 3.6
xndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=6.96 pd=41.16 ps=48.16 ; long l for the 1:1 mirror
xnclamp nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror
xnmirror pbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=6.96 pd=41.16 ps=48.16
xpdiode pbias pbias rail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=13.05 pd=82.32 ps=92.61 ; 10 um fingers as the output
xpmirror ct pbias rail vdd sky130_fd_pr__pfet_01v8_lvt w=290 l=0.5 nf=29 ad=42.05 as=43.5 pd=298.4 ps=313.6 ; 3.6x: a smaller swing moves the tank's capacitance less between corners

* gate pre-bias
* the mirror gate rests at vss while the switch is open, so its 1.3 pf
* need not slew at start; the switch's own turn-on limits the first step
xprebias pbias en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
