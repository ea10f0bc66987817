# Vinmode datasheet

Vinmode is a dual-band LC oscillator for the radio of a duty-cycled sensor chip on SKY130. It wakes on `en`, starts in the commanded band, calibrates a 5-bit capacitor code against the 32 MHz reference with a frequency counter, raises `done` and holds the code. The low band (1.70 to 1.90 GHz) drives an external divide-by-two for 868 and 915 MHz. The high band (2.36 to 2.52 GHz) serves the 2.4 GHz ISM band directly.

Two identical NMOS cross-coupled cores share one four-port coil. Transmission gates force the cores' relative polarity, which selects the inductance. In antiphase each core sees the odd-mode inductance 2·L1·(1-k), and in phase it also sees the centre trace L2. Mode capacitors, loaded only in antiphase, narrow the high band's relative range, so that one bank serves both bands.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | in | high wakes the tail, buffers, prescaler and logic; low powers the IP down; hold low while the supply ramps |
| band | in | 0 low band, 1 high band; while `en` is low it selects the pair that closes when `en` rises, and a change while `en` is high restarts the search in the new band |
| win | in | 0 short window (16 reference cycles), 1 full window (256) |
| tgt[11:0] | in | target LO frequency in MHz |
| refclk | in | 32 MHz reference |
| lo_p, lo_n | out | differential LO into the divider's input load |
| code[4:0] | out | found capacitor code (the bank's b[4:0]) |
| done | out | the search has finished and the code is held |

## Operation

With `en` low the tail, both buffers and the prescaler are off, the logic's clock is gated and both pairs of polarity switches are open. The plate-bias divider then draws no current and holds the bank's off plates at vdd and its on plates at vss, so the IP draws only leakage and the bank is already in its code's state when `en` rises. Hold `en` low until the supply is within 1.62 to 1.98 V. The logic is cleared only while `en` is low, so `en` held high through power-up can leave `done` high with an arbitrary code, or both pairs open. When `en` rises the tail starts the cores in the commanded polarity. The logic releases its reset after two reference cycles and waits eight cycles for the tank to settle. A count against 2100 MHz then checks that the cores run in the commanded band. Where they do not, both pairs are opened, the commanded pair is closed again and the count repeats, for as long as the mode is wrong, so `done` never rises in the other band. The code is then searched by successive approximation from code 16, and the last step takes the nearer of the last two codes, after which `done` rises and the code is held. The counter counts both edges of `pre`, the LO divided by 16, for 16 or 256 reference cycles, so one count is 16 MHz or 1 MHz of LO. The search can end at any code from 0 to 31. Codes 1 and 30 bracket both bands at every corner, so the ends are spare range.

A change of `win` or `tgt` while `en` is high restarts the search from code 16. A change of `band` first opens both pairs, then closes the other pair and restarts. Dropping `en` mid-search powers the IP down at once.

## Results

The tables and plots below are generated from one sign-off run. Figures marked extracted come from the drawn core's extraction simulated with the other blocks as schematics, and those from a command bench come from the model, the logic's bench or the flow, as the last column says.

<!-- datasheet: written by tools/datasheet.py, do not edit by hand -->
Written by tools/datasheet.py from one run: commit ec29b90, 2026-12-23 18:54 UTC, `bash .ci/run (make clean; make test) on a clean clone`. Each figure is the worst over the samples at that corner; an empty cell is a corner at which the row is not held. The column 'from' names what the figure was simulated on: the extracted core with the other blocks as schematics, the schematic, or a command bench (the model, the logic's bench, the flow).

### Every row of the specification

| row | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| low_band_bottom: low band: the second-lowest code frequency, extracted core | at most 1.7 GHz | 1.576 | 1.674 | 1.494 | extracted vinmode_core, rest schematic |
| low_band_top: low band: the second-highest code frequency, extracted core | at least 1.9 GHz | 1.988 | 2.073 | 1.929 | extracted vinmode_core, rest schematic |
| high_band_bottom: high band: the second-lowest code frequency, extracted core | at most 2.36 GHz | 2.201 | 2.33 | 2.082 | extracted vinmode_core, rest schematic |
| high_band_top: high band: the second-highest code frequency, extracted core | at least 2.52 GHz | 2.648 | 2.76 | 2.551 | extracted vinmode_core, rest schematic |
| startup_low: low band: en pin to 90% of the settled differential tank amplitude, extracted core | at most 150 ns | 5.33 | 5.418 | 5.27 | extracted vinmode_core, rest schematic |
| startup_high: high band: en pin to 90% of the settled differential tank amplitude, extracted core | at most 150 ns | 5.98 | 6.002 | 6.562 | extracted vinmode_core, rest schematic |
| polarity_low: low band: core-to-core phase away from the commanded 0 degrees (in-phase) | at most 15 deg | 0.021 | 0.04419 | 0.01631 | extracted vinmode_core, rest schematic |
| polarity_high: high band: core-to-core phase away from the commanded 180 degrees (antiphase) | at most 15 deg | 0.05573 | 0.06691 | 0.03446 | extracted vinmode_core, rest schematic |
| search_low: low band: short-window search result against the best code of a static sweep of the same netlist | at most 4 codes | 1 | 0 | 0 | extracted vinmode_core, rest schematic |
| search_high: high band: short-window search result against the best code of a static sweep of the same netlist | at most 4 codes | 1 | 1 | 0 | extracted vinmode_core, rest schematic |
| residual: worst frequency error after the full-window search, every 1 MHz target of both bands, from the model | at most 12 MHz | 9.742 | 8.762 | 11.07 | model, its parameters from the extracted core at that corner and sample |
| model_agreement: model frequency at mid code against a transistor transient, worse band | at most 0.5 % | 0.1185 | 0.0738 | 0.1424 | model against a transient of the extracted core |
| pn_low: low band at 1 MHz offset, Leeson estimate from .noise | at most -105 dBc/Hz | -109.4 | -108.1 | -110.8 | model (Leeson estimate) from .noise and transients of the extracted core |
| pn_high: high band at 1 MHz offset, Leeson estimate from .noise | at most -105 dBc/Hz | -112.3 | -112.2 | -112.7 | model (Leeson estimate) from .noise and transients of the extracted core |
| pn_low_stretch: stretch: low band at 1 MHz offset | at most -110 dBc/Hz (stretch) | -109.4 | -108.1 | -110.8 | model (Leeson estimate) from .noise and transients of the extracted core |
| pn_high_stretch: stretch: high band at 1 MHz offset | at most -110 dBc/Hz (stretch) | -112.3 | -112.2 | -112.7 | model (Leeson estimate) from .noise and transients of the extracted core |
| pn_band_gap: stretch: phase-noise difference between the bands | at most 3 dB (stretch) | 2.832 | 4.098 | 1.918 | model (Leeson estimate) from .noise and transients of the extracted core |
| power: supply power while running, worse band, on transistors: the analog top, with the logic's own power from its flow stated beside | at most 20 mW | 12.53 |  |  | extracted vinmode_core, rest schematic |
| powerdown: supply current of the whole IP with en low and refclk running, on transistors, the logic as its synthesised kit cells | at most 5 uA |  |  | 0.6017 | extracted vinmode_core, rest schematic |
| prescaler_fmax: highest input frequency at which the prescaler, driven through its input buffer, divides by exactly 16 | at least 2.7 GHz | 3.5 | 3.1 | 3.5 | schematic |
| buffer_stability: phase margin of the input buffer's bias feedback loop | at least 45 deg | 70.42 | 69.12 | 76.06 | schematic |
| wake: en pin to done, short window, high band, whole circuit on transistors with the logic co-simulated, from power-down | at most 6 us | 4.763 |  |  | extracted vinmode_core, rest schematic |
| logic_bench: failed checks of the self-checking bench around the model | at most 0 count | 0 |  |  | RTL around the model's table |
| logic_reset: outputs unknown after reset, in Icarus | at most 0 count | 0 |  |  | RTL around the model's table |
| flow_violations: router violations after the kit's stock OpenROAD flow | at most 0 count | 0 |  |  | OpenROAD flow of the RTL |
| flow_setup: worst setup slack at the slow and fast corners with a 5% derate | at least 0 ns | 0.4024 |  |  | OpenROAD flow of the RTL |
| flow_hold: worst hold slack at the slow and fast corners with a 5% derate | at least 0 ns | 0.0959 |  |  | OpenROAD flow of the RTL |
| band_after_en: band arriving 0.2 ns after en: the wrong pair closed at the end (0 or 1, plus 1 if the right one is open) | at most 0 count | 0 |  |  | configured |
| break_before_make: both pairs closed at once at any time of the run | at most 0 count | 0 |  |  | configured |
| stuck_band_done: oscillator held in the low band's mode with the high band commanded: done raised at any time in the 7.5 us after en (0 or 1) | at most 0 count | 0 |  |  | configured |
| stuck_band_pair: oscillator held in the low band's mode with the high band commanded: the even pair closed at any time (0 or 1) | at most 0 count | 0 |  |  | configured |
| stuck_band_retries: oscillator held in the low band's mode with the high band commanded: times the odd pair was opened and closed again in the 7.5 us after en | at least 2 count | 10 |  |  | configured |
| device_voltage: largest voltage across any two terminals of any MOSFET of the core over settled cycles, both bands, codes 0 and 31, extracted core | at most 1.98 V | 1.84 | 1.653 | 2.029 | extracted vinmode_core, rest schematic |
| locking_low: low band: detuning of core a, in bank units of on-capacitance, at which the core-to-core phase error reaches 15 degrees | at least 2 units |  | 54.95 |  | extracted vinmode_core, rest schematic |
| locking_high: high band: detuning of core a, in bank units of on-capacitance, at which the core-to-core phase error reaches 15 degrees | at least 2 units |  | 32.57 |  | extracted vinmode_core, rest schematic |
| step_low: largest step between two codes that bracket an in-band target, low band: the residual is about half a step plus 0.5 MHz with the full window's 1 MHz count | at most 21 MHz | 17.64 | 14.47 | 20.73 | extracted vinmode_core, rest schematic |
| step_high: largest step between two codes that bracket an in-band target, high band | at most 21 MHz | 17.54 | 14.86 | 20.61 | extracted vinmode_core, rest schematic |
| residual_margin: worst frequency error after the full-window search, every 1 MHz target of both bands, from the model, with 0.5 MHz kept inside the 12 MHz limit | at most 11.5 MHz | 9.742 | 8.762 | 11.07 | model, its parameters from the extracted core at that corner and sample |
| start_history: the coverage run's first code (low band, code 0) read again at its end, after every other code: the difference | at most 0.01 % | 0 | 0 | 0 | extracted vinmode_core, rest schematic |

### The drawn core

| row | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| core_area: area of the drawn core (pairs, polarity switches, both banks); the coil lies outside it | at most 100000 um2 |  |  |  | layout, 48441.7 at the bounding box of vinmode_core |
| core_q_low: q of the core's tank capacitance at code 31, low band at 1.8 GHz, pairs at rest off | at least 30 | 80.06 | 93.43 | 74.36 | layout |
| core_q_high: q of the core's tank capacitance at code 31, high band at 2.44 GHz, pairs at rest off | at least 30 | 74.28 | 86.13 | 70.26 | layout |

### Supply pushing, code 16

From `signoff sim signoff/vinmode.toml pushing` (bench pushing: transients at 1.71 and 1.89 V, 5 ps steps; not a row).

| corner | low band (MHz/V) | high band (MHz/V) |
|---|---|---|
| tt | -185 | -102 |
| ss_cold | -270 | -87 |
| ff_hot | -132 | -87 |

### Polarity locking range, ss_cold

Bank units of kit MIM across one core's tank that push the phase error to 15 degrees (locking bench): 55.0 in the low band and 32.6 in the high band.

### The calibration logic

From the flow bench (the kit's stock OpenROAD flow on sky130hd): 549 cells, 5778 um2 of cell area, 720.1 uW at tt (the activity the flow bench states), worst setup slack 0.40 ns and hold slack 0.10 ns over its slow and fast corners with a 5% derate.

### Plots

![frequency against code](datasheet/frequency.png)

![start-up](datasheet/startup.png)

![wake sequence](datasheet/wake.png)

![residual](datasheet/residual.png)

![the drawn core](vinmode_core.png)
<!-- datasheet end -->
