# Design notes

Each entry is a design failure met while building the circuit: what failed, its cause and its fix.

## Tank and bank

**An 8 x 8 um bank unit made the tank too large for the tail current.** With 8 x 8 um MIM plates the unit steps about 56 fF, and the tuning range then needs about 3.2 pF a core. The tank resistance fell to about 90 Ohm and the 5.5 mA tail gave only 0.16 V peak differential at tt (simulated, high band, code 16). The unit now uses 4 x 4 um plates (17 fF on, 2.7 fF off, ratio 6.4, Q 43 at 2.5 GHz at tt), which gives about 1.0 V (high band) to 1.3 V (low band) peak differential. The smaller plate moves about 2.5% more with its edge at the cap corners than an 8 x 8 um one.

**Long-L pull-up and pull-down transistors dominated simulation time.** Four long-L devices a unit were 248 of the 335 MOSFETs of the core and took 13 of 15 s of a 9 ns transient. Each unit now biases its switch nodes through two 48 kOhm res_high_po resistors from the inverted bit, made once a bit in the bank: off, the junctions sit reverse-biased at vdd; on, the channel sits at 0 V. The off unit's Q falls to about 4.5, which loads the tank by under 0.3 mS with all 31 units off.

**The first fixed capacitance gave the wrong tuning range.** The tank's fixed part sets the ratio of the band ends. With 100 um of inverted lvt gate a node, the low band spanned 1.81 to 1.54 GHz (ratio 1.175 against the 1.228 that codes 1 and 30 need); with 50 um, 2.06 to 1.62 GHz (1.27). 75 um a node gave 1.233 in the low band and 1.174 in the high band, and the coil's inductances were then scaled to place code 1 at 1.99 and 2.63 GHz.

## Simulation

**Whole-circuit transients were too slow for the sign-off's CPU budget.** At 5 ps steps the whole analog top took 1.66 s of CPU per ns, so a 6 us co-simulation would take about three hours. About 80% of that was the buffers and the prescaler, whose fast edges cost iterations. The co-simulations and their static sweeps now run with 25 ps steps and reltol = 5e-3, about 0.35 s per ns. That reads frequencies about 1.5% low, the same in the co-simulation and in its own static sweep, so the code gap is unaffected; the coverage bench keeps 10 ps steps.

**The static sweep's forced code did not reach the bank.** Forcing the code through XSPICE gates ahead of the logic's output bridges left every bit at 0 in the following transients. The sweep now forces each pin through a 1 Ohm resistor from a bench source, switched from 1 TOhm by `alter`, over the logic's own 1 kOhm.

**A frequency measure ran past the end of the record.** At 1.72 GHz the 14th rising crossing lies beyond an 8 ns transient, and the bench stopped at code 22. The measure now spans crossings 3 to 11, which fit at 1.5 GHz.
