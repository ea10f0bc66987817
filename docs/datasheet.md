# Vinmode datasheet

Vinmode is a dual-band LC oscillator for the radio of a duty-cycled sensor chip on SKY130. It wakes on `en`, starts in the commanded band, calibrates a 5-bit capacitor code against the 32 MHz reference with a frequency counter, raises `done` and holds the code. The low band (1.70 to 1.90 GHz) drives an external divide-by-two for 868 and 915 MHz. The high band (2.36 to 2.52 GHz) serves the 2.4 GHz ISM band directly.

Two identical NMOS cross-coupled cores share one four-port coil. Transmission gates force the cores' relative polarity, which selects the inductance. In antiphase each core sees the odd-mode inductance 2·L1·(1-k), and in phase it also sees the centre trace L2. Mode capacitors, loaded only in antiphase, narrow the high band's relative range, so that one bank serves both bands.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | in | high wakes the tail, buffers, prescaler and logic; low powers the IP down |
| band | in | 0 low band, 1 high band; while `en` is low it sets the closed pair, and a change while `en` is high restarts the search in the new band |
| win | in | 0 short window (16 reference cycles), 1 full window (256) |
| tgt[11:0] | in | target LO frequency in MHz |
| refclk | in | 32 MHz reference |
| lo_p, lo_n | out | differential LO into the divider's input load |
| code[4:0] | out | found capacitor code (the bank's b[4:0]) |
| done | out | the search has finished and the code is held |

## Operation

With `en` low the tail, both buffers and the prescaler are off, the logic's clock is gated and the commanded pair of polarity switches is closed, so the IP draws only leakage. When `en` rises the tail starts the cores in the commanded polarity. The logic releases its reset after two reference cycles and waits eight cycles for the tank to settle. A count against 2100 MHz then checks that the cores run in the commanded band; where they do not, both pairs are opened and the polarity is forced again. The code is then searched by successive approximation from code 16, and the last step takes the nearer of the last two codes, after which `done` rises and the code is held. The counter runs from `pre`, the LO divided by 16, for 16 or 256 reference cycles. The search can end at any code from 0 to 31. Codes 1 and 30 bracket both bands at every corner, so the ends are spare range.

A change of `win` or `tgt` while `en` is high restarts the search from code 16. A change of `band` first opens both pairs, then closes the other pair and restarts. Dropping `en` mid-search powers the IP down at once.

## Results

The tables and plots below are generated from one sign-off run. Figures marked extracted come from the drawn core's extraction simulated with the other blocks as schematics, and those from a command bench come from the model, the logic's bench or the flow, as the last column says.

<!-- datasheet: written by tools/datasheet.py, do not edit by hand -->
<!-- datasheet end -->
