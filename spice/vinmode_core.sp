.subckt vinmode_core ap an bp bn b4 b3 b2 b1 b0 even_on odd_on vdd vss
* core a
xgma ap an vss vinmode_gm
xbanka ap an b4 b3 b2 b1 b0 vbias vlow vdd vss vinmode_bank

* polarity switches and mode capacitors on the axis
xpol ap an bp bn even_on odd_on vdd vss vinmode_polsw
xbias even_on odd_on vbias vlow vdd vss vinmode_platebias

* core b, mirror of core a
xbankb bp bn b4 b3 b2 b1 b0 vbias vlow vdd vss vinmode_bank
xgmb bp bn vss vinmode_gm

.ends
