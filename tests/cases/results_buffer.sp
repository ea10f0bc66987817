buffer: one buffer alone
xb inp inn outp outn en vdd 0 vinmode_lobuf
.end
