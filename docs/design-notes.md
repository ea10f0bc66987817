# Design notes

Each entry is a design failure met while building the circuit: what failed, its cause and its fix.

## Tank and bank

**An 8 x 8 um bank unit made the tank too large for the tail current.** With 8 x 8 um MIM plates the unit steps about 56 fF, and the tuning range then needs about 3.2 pF a core. The tank resistance fell to about 90 Ohm and the 5.5 mA tail gave only 0.16 V peak differential at tt (simulated, high band, code 16). The unit now uses 4 x 4 um plates (17 fF on, 2.7 fF off, ratio 6.4, Q 43 at 2.5 GHz at tt), which gives about 1.0 V (high band) to 1.3 V (low band) peak differential. The smaller plate moves about 2.5% more with its edge at the cap corners than an 8 x 8 um one.

**Long-L pull-up and pull-down transistors dominated simulation time.** Four long-L devices a unit were 248 of the 335 MOSFETs of the core and took 13 of 15 s of a 9 ns transient. Each unit now biases its switch nodes through two 48 kOhm res_high_po resistors from the inverted bit, made once a bit in the bank: off, the junctions sit reverse-biased at vdd; on, the channel sits at 0 V. The off unit's Q falls to about 4.5, which loads the tank by under 0.3 mS with all 31 units off.

**The first fixed capacitance gave the wrong tuning range.** The tank's fixed part sets the ratio of the band ends. With 100 um of inverted lvt gate a node, the low band spanned 1.81 to 1.54 GHz (ratio 1.175 against the 1.228 that codes 1 and 30 need); with 50 um, 2.06 to 1.62 GHz (1.27). 75 um a node gave 1.233 in the low band and 1.174 in the high band, and the coil's inductances were then scaled to place code 1 at 1.99 and 2.63 GHz.

## Simulation

**Whole-circuit transients were too slow for the sign-off's CPU budget.** At 5 ps steps the whole analog top took 1.66 s of CPU per ns, so a 6 us co-simulation would take about three hours. About 80% of that was the buffers and the prescaler, whose fast edges cost iterations. The co-simulations and their static sweeps now run with 25 ps steps and reltol = 5e-3, about 0.35 s per ns. That reads frequencies about 1.5% low, the same in the co-simulation and in its own static sweep, so the code gap is unaffected. A co-simulation that ran to 6.15 us still took about 41 CPU-minutes; ending it when done rises, and running it without other work beside it, brought each to 15 to 24 CPU-minutes, and the whole sign-off to 154.

**A stop condition outlived its analysis.** The co-simulation ends when done rises (`stop when`), which saves about a fifth of its time. The condition stays armed for the following transients, which then stopped at once; `delete all` after the co-simulation clears it. The condition first stopped at 0.9 V, below half the supply at ff_hot (0.99 V), where the bench then reads done as not risen unless the step after the crossing happens to exceed half; it now stops at 1.2 V, above half of every corner's supply.

**The static sweep's forced code did not reach the bank.** Forcing the code through XSPICE gates ahead of the logic's output bridges left every bit at 0 in the following transients. The sweep now forces each pin through a 1 Ohm resistor from a bench source, switched from 1 TOhm by `alter`, over the logic's own 1 kOhm.

**Coverage steps were noisy at 10 ps.** With 10 ps steps single codes moved by up to 10 MHz against their neighbours (one step read 2 MHz, the next 28 MHz), whatever the tolerance, because the placement of the time steps changes from code to code. At 5 ps the steps are smooth, so the coverage bench runs at 5 ps and 10 cycles a code (about 13 CPU-minutes a corner).

**A frequency measure ran past the end of the record.** At 1.72 GHz the 14th rising crossing lies beyond an 8 ns transient, and the bench stopped at code 22. The measure now spans crossings 3 to 11, which fit at 1.5 GHz.

## Tail

**The lvt mirror leaked in power-down.** An lvt PMOS at L = 0.5 um leaks about 0.13 uA per 10 um at ff_hot with zero gate drive, about 6 uA for the 480 um mirror. A standard-Vt PMOS switch at L = 0.5 um in series with the mirror's sources leaks under 1 nA, and the mirror gate is held at vss while off.

**A standard-Vt mirror was too slow and left no headroom.** At ss_cold its threshold is 1.1 to 1.2 V, so 5.5 mA would need about 1000 um and a 5 pF gate slewing 1.3 V. The mirror is lvt; only the switch is standard-Vt.

**A short switch leaked.** At L = 0.15 um the 600 um switch leaked about 9 uA at ff_hot. L = 0.5 um fixed it.

**A wider reference diode widened the corner spread.** A 40 um diode kept Vgs flat across corners, so the resistor's spread passed straight through (3.72 to 7.63 mA). The 10 um diode's Vgs rises with current and partly cancels it (3.86 to 7.47 mA).

## Buffer and prescaler

**Two inverters could not make rail-to-rail edges from the smallest swing.** At ss_cold an lvt inverter gains only about 2.3 at 2.7 GHz into a copy of itself, because the lvt PMOS (L at least 0.35 um) carries most of the gate capacitance. The buffer uses three self-biased stages, a pre-driver and a driver.

**A DC-coupled chain stuck at a rail at ss_cold.** Trip points tens of mV apart, multiplied by a DC gain near 18, pinned the output. Every stage is now the same unit inverter, AC-coupled and self-biased; only the pre-driver is DC-coupled.

**A header on the gain stages broke them at ss_cold.** Ripple on the switched supply moved every trip point together and dropped output edges. The gain stages share one NMOS footer, where the two sides' signal currents cancel; only the drivers sit behind an hvt header.

**Power-down leakage came from PMOS devices.** At ff_hot an off lvt PMOS leaks about 400 nA/um and a standard one 57 nA/um. The drivers sit behind an hvt header, and the slow prescaler stages use hvt PMOS (0.32 to 0.15 uA).

**The disabled current read high.** The floating footer node charged slowly and left a 0.2 uA tail, and trapezoidal steps made the supply current ring. A pull-up now holds the footer node, and the current is read after 2 us with gear integration.

**The phase margin read 95 degrees instead of 69.** A sign error in the current-injection ratio of the Middlebrook combination. It was found by comparing with a loop opened through an ideal 1 GH inductor in a bench.

## Logic

**The first logic was over its cell budget.** A plain counter, a 17-bit subtractor, an absolute-value unit and a 16-bit compare mapped to 566 cells. The count is now a signed accumulator in the pre domain that starts at minus the target, so its sign gives the comparison; 372 cells in Yosys and 433 in the stock flow's synthesis, still over the 400 of the budget.

**A missing skip at code 31 went unseen at first.** Counting code 32 wraps to 0, which the absolute-distance rule then rejects, so the first tests passed without the skip. The tests now also check that code 0 is never visited on the way to 31.

**The Verilator library would not build.** vlnggen recognises only .v files and names the library after the first one, and a second `--` reached Verilator as a bad option. The Makefile copies the sources as .v and passes -sv.

**The code reads 0 before the first clock in co-simulation.** Verilator applies an asynchronous reset only on an edge, and en starts low at time 0, so b reads 0 instead of 16 until the first gated refclk edge after en (at most 31 ns). The pairs and done are right throughout. The synthesised logic resets to 16.

## Bench traps

**Figures named with the bench's prefix were ignored.** signoff adds the bench name, so decks print bare names (`t90_ns = ...`). ngspice's `print` and `meas` also print `name = value` lines, which are read as figures of no row.

**Vectors made after an analysis vanished.** Vectors created after a `tran` live in that analysis's plot, which `destroy all` removes; state and results are created before the first analysis, in the const plot.

**The start-up kick stopped the transient.** A trrandom source with its breakpoints on the en edge's corners aborted with 'timestep too small'. The random source is delayed by 3.3 ps, and its samples are held 100 ps (with a sinc correction of the density at f0), which also cut a run from about 2.5 s to 1.2 s of CPU per ns.

**`.noise` would not run after a KLU transient.** KLU breaks `.noise`, and a save list left from a transient made the next `.noise` save nothing. Each band runs `.noise` with the default solver, then switches to KLU for its transient, and clears the save list after it.

**The power bench took the wrong band.** The control language's `a > b ? a : b` did not pick the larger value. Plain `if` blocks now choose the worse band.

**The tank's small-signal conductance was negative with en high.** The phase-noise estimate first took the tank loss from an .ac with the circuit enabled and the pairs' own admittance subtracted (a copy of the pair at the same bias). About 7 mS of negative conductance remained, from a part not identified. The estimate now takes the loss and the loaded Q from an .ac of the passive tank with en low, which leaves out the running pairs' output conductance and reads Q high; the deck says so.

## Switch network

**The polarity gates miss their on-resistance budget.** The .dc bench gives 555 Ohm worst (at 0.89 V) and 125 Ohm at 0.75 V at ss_cold, against 30 Ohm: the 40 um lvt PMOS at L = 0.35 um is weak where the NMOS's drive fades. No mode current flows through a closed pair, and start-up locked in the commanded polarity within 0.1 degree in all 30 mismatch runs (10 seeds at each corner), so the gates stay as they are in this cut; the budget is listed as open.
