.subckt vinmode_bank_unit p n b bb vss
* tank plates, 3.82 um square: the step that spans both bands over the corners with codes 1 to 30
xcp p x sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
xcn n y sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82

* switch: 2 fingers of 4 um, about 90 ohm on, for q above 40 at 2.5 ghz with small junctions
xsw x b y vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16

* bias from the inverted bit: off, the plates rest at vbias, mid-swing, and the junctions stay reverse-biased;
* on, at vlow, about 0.11 vdd.
* about 48 kohm: long enough that the 31 off units load the tank by under 0.3 ms
xrx x bb vss sky130_fd_pr__res_high_po w=0.35 l=45
xry y bb vss sky130_fd_pr__res_high_po w=0.35 l=45

.ends
