.subckt vinmode vdd vss en even_on odd_on b4 b3 b2 b1 b0 lo_p lo_n pre
* oscillator
xtail vdd vss en ct vinmode_tail
xcoil ap an bp bn ct vinmode_coil
xcore ap an bp bn b4 b3 b2 b1 b0 even_on odd_on vdd vss vinmode_core

* lo buffer on core a
xbufa ap an lo_p lo_n en vdd vss vinmode_lobuf

* prescaler buffer on core b; its unused side drives a copy of the tspc clock input
xbufb bp bn clk clk_copy en vdd vss vinmode_lobuf
xpre clk en pre vdd vss vinmode_tspc
xcopy clk_copy vdd vdd vdd vss vss vss vdd vss vinmode_tspc_clock

* wire load estimate
cwclk clk vss 3f
cwcopy clk_copy vss 3f
.ends
