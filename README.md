# Vinmode

Vinmode is a dual-band LC oscillator IP on SKY130 for the radio of a duty-cycled sensor chip. On `en` it starts in the band that `band` commands, calibrates a 5-bit capacitor code against a 32 MHz reference with a frequency counter, raises `done` and holds the code. The low band (1.70 to 1.90 GHz) feeds an external divide-by-two for 868 and 915 MHz; the high band (2.36 to 2.52 GHz) serves the 2.4 GHz ISM band directly.

Two identical NMOS cross-coupled cores share one four-port coil. Their relative polarity, forced by a network of transmission gates, selects the inductance: in antiphase each core sees the odd-mode inductance 2·L1·(1-k), in phase it also sees the centre trace L2. Mode capacitors, loaded only in antiphase, narrow the high band's relative range so that one 5-bit bank serves both bands.

## Block diagram

```
 refclk 32 MHz -> gate (en) --+                  +-- pre (f/16) <- tspc <- lobuf_b <--+
 en band win tgt[11:0] -> vinmode_cal (SystemVerilog) -> code[4:0] done                 |
        |                 | b[4:0], even_on, odd_on                                     |
        |     +-----------+---- core, mirror-symmetric -----------------------+        |
        |     | gm_a   bank_a   |   polsw + mode capacitors   |  bank_b  gm_b  |        |
        |     +---ap,an-------------------------------------------bp,bn------+        |
        |         |              four-port coil (lumped, Q = 10)     |  +--------------+
        |         +--> lobuf_a --> lo_p, lo_n (divider's input load)  |
        +-- en ---------------> tail mirror --> ct (centre tap) <-----+
```

| block | file | what it is |
|---|---|---|
| vinmode_coil | spice/vinmode_coil.sp | four L1 sections and the centre trace L2, ideal L, K and R with Q = 10 a section (the coil lies outside the drawn core) |
| vinmode_gm | spice/vinmode_gm.sp | lvt NMOS cross-coupled pair, 180/0.15 um a side |
| vinmode_polsw | spice/vinmode_polsw.sp | four lvt transmission gates, their decoupled complement inverters, and the mode capacitors (four 7.0 um MIM halves) |
| vinmode_bank_unit | spice/vinmode_bank_unit.sp | MIM (3.82 um square), NMOS switch, MIM, biased from the inverted bit through 48 kOhm |
| vinmode_bank | spice/vinmode_bank.sp | 31 units a core, bit i as 2^i instances; the inverted bits swing from vlow to vbias |
| vinmode_platebias | spice/vinmode_platebias.sp | divider that rests the off units' plates at 0.56 vdd and the on units' at 0.11 vdd while a pair is closed; with both pairs open it draws nothing and holds them at vdd and vss |
| vinmode_tail | spice/vinmode_tail.sp | res_high_po reference, lvt mirror into the centre tap |
| vinmode_lobuf | spice/vinmode_lobuf.sp | MIM-coupled, self-biased three-stage buffer and driver, output low while disabled |
| vinmode_tspc | spice/vinmode_tspc.sp | four TSPC divide-by-2 stages |
| vinmode_core | spice/vinmode_core.sp, layout/core.py | gm, banks, polsw and plate bias: the drawn core, mirror-symmetric about the axis through polsw; its wiring is the tank's fixed capacitance |
| vinmode | spice/vinmode.sp | the analog top: core, coil, tail, both buffers, prescaler |
| vinmode_cal | rtl/vinmode_cal.sv | calibration logic: band latch, gated refclk, a counter of both edges of pre, a band check repeated until the mode is right, successive approximation, nearer of the last two codes |

![vinmode_core layout](docs/vinmode_core.png)

The core's layout (picture above, written by layout/core.py) holds both pairs as mirror images with their fingers interdigitated, the banks' units in columns with a dummy at each end, and the polarity switches, mode capacitors and plate bias on the axis. The tank lines run on the top metal to four pins on the outer edges, where the coil lands.

## Results

Every figure below comes from one whole sign-off run (`make test`) and is written into this page by tools/results.py from that run's values.csv. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors low) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors high). "extracted vinmode_core, rest schematic" marks a bench that simulates the drawn core's extraction inside the schematic rest of the analog top; tools/results.py reads that from the bench's deck, because values.csv says schematic for any bench that holds a block without a layout. "schematic" is a bench that does not hold the core, and "layout" the drawn core's own configuration. Rows still open are listed in `signoff/pending`.

<!-- results: written by tools/results.py, do not edit by hand -->
Written by tools/results.py from one run: commit ec29b90, 2026-12-23 18:54 UTC, `bash .ci/run (make clean; make test) on a clean clone`. Each figure is the worst over the samples at that corner; an empty cell is a corner at which the row is not held.

From `signoff/vinmode.toml`:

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
| residual: worst frequency error after the full-window search, every 1 MHz target of both bands, from the model | at most 12 MHz | 9.742 | 8.762 | 11.07 | schematic |
| model_agreement: model frequency at mid code against a transistor transient, worse band | at most 0.5 % | 0.1185 | 0.0738 | 0.1424 | schematic |
| pn_low: low band at 1 MHz offset, Leeson estimate from .noise | at most -105 dBc/Hz | -109.4 | -108.1 | -110.8 | schematic |
| pn_high: high band at 1 MHz offset, Leeson estimate from .noise | at most -105 dBc/Hz | -112.3 | -112.2 | -112.7 | schematic |
| pn_low_stretch: stretch: low band at 1 MHz offset | at most -110 dBc/Hz (stretch) | -109.4 | -108.1 | -110.8 | schematic |
| pn_high_stretch: stretch: high band at 1 MHz offset | at most -110 dBc/Hz (stretch) | -112.3 | -112.2 | -112.7 | schematic |
| pn_band_gap: stretch: phase-noise difference between the bands | at most 3 dB (stretch) | 2.832 | 4.098 | 1.918 | schematic |
| power: supply power while running, worse band, on transistors: the analog top, with the logic's own power from its flow stated beside | at most 20 mW | 12.53 |  |  | extracted vinmode_core, rest schematic |
| powerdown: supply current of the whole IP with en low and refclk running, on transistors, the logic as its synthesised kit cells | at most 5 uA |  |  | 0.6017 | extracted vinmode_core, rest schematic |
| prescaler_fmax: highest input frequency at which the prescaler, driven through its input buffer, divides by exactly 16 | at least 2.7 GHz | 3.5 | 3.1 | 3.5 | schematic |
| buffer_stability: phase margin of the input buffer's bias feedback loop | at least 45 deg | 70.42 | 69.12 | 76.06 | schematic |
| wake: en pin to done, short window, high band, whole circuit on transistors with the logic co-simulated, from power-down | at most 6 us | 4.763 |  |  | extracted vinmode_core, rest schematic |
| logic_bench: failed checks of the self-checking bench around the model | at most 0 count | 0 |  |  | configured |
| logic_reset: outputs unknown after reset, in Icarus | at most 0 count | 0 |  |  | configured |
| flow_violations: router violations after the kit's stock OpenROAD flow | at most 0 count | 0 |  |  | configured |
| flow_setup: worst setup slack at the slow and fast corners with a 5% derate | at least 0 ns | 0.4024 |  |  | configured |
| flow_hold: worst hold slack at the slow and fast corners with a 5% derate | at least 0 ns | 0.0959 |  |  | configured |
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
| residual_margin: worst frequency error after the full-window search, every 1 MHz target of both bands, from the model, with 0.5 MHz kept inside the 12 MHz limit | at most 11.5 MHz | 9.742 | 8.762 | 11.07 | schematic |
| start_history: the coverage run's first code (low band, code 0) read again at its end, after every other code: the difference | at most 0.01 % | 0 | 0 | 0 | extracted vinmode_core, rest schematic |

From `signoff/vinmode_core.toml`:

| row | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| core_area: area of the drawn core (pairs, polarity switches, both banks); the coil lies outside it | at most 100000 um2 |  |  |  | layout, 48441.7 at the bounding box of vinmode_core |
| core_q_low: q of the core's tank capacitance at code 31, low band at 1.8 GHz, pairs at rest off | at least 30 | 80.06 | 93.43 | 74.36 | layout |
| core_q_high: q of the core's tank capacitance at code 31, high band at 2.44 GHz, pairs at rest off | at least 30 | 74.28 | 86.13 | 70.26 | layout |
<!-- results end -->

The crossings that the kit's corners do not give (passives with the transistors, fast and slow at 85 C and 1.62 V, resistors and capacitors apart) run once outside CI with `make crossings`, whose generated record is [docs/crossings.md](docs/crossings.md); the first cut's, run before the core moved, is [docs/crossings_first_cut.md](docs/crossings_first_cut.md). Supply pushing per band comes from the pushing bench (`signoff sim signoff/vinmode.toml pushing`) and goes into the datasheet; it holds no row. The residual, the model's agreement with the transistors and the phase-noise rows come from the model (`model/`), whose parameters each run takes from .ac runs and transients of the same netlist at the row's corner and sample. The full datasheet, with every row, pushing, the locking range, the logic's area and power and the main plots, is [docs/datasheet.md](docs/datasheet.md), written by tools/datasheet.py from the same run as the table above.

## Commands

The project needs the chip machine's tools on PATH: ngspice 45 with Verilator (`ngspice vlnggen`) for the co-simulation, Icarus Verilog for the logic tests and the logic's bench, Yosys and OpenROAD with OpenROAD-flow-scripts ($FLOW_HOME) for the logic's flow, Magic, Netgen and KLayout for the drawn core, Python 3 with NumPy, pytest, matplotlib and the klayout module, and `signoff`, the project's sign-off command, whose last line is its verdict: only SIGNOFF PASS is signed off. `tools/setup` installs what is missing from the package registries and stops with a message for a tool that only the machine image provides.

A whole wake and search at typical, from power-down, with the logic co-simulated on the transistor circuit and the core drawn and extracted; it prints the found code, the LO frequency at that code and the time from en to done (12 to 16 CPU-minutes):

    make wake

The tests: the pytest suite, then the whole sign-off of each configuration in `signoff/` (the drawn core, `signoff/vinmode_core.toml`, then the IP, `signoff/vinmode.toml`), then the open items:

    make test

`signoff` ends each run with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`; `make test` passes then, and fails on SIGNOFF FAIL. `make layout` draws the core (build/gds/vinmode_core.gds), extracts it and merges each transistor's fingers into one instance for the benches (tools/merge_fingers.py); `make logic` synthesises the logic in the stock flow and writes it as kit cells in SPICE for the powerdown bench (tools/netlist_spice.py); `make flow` runs the logic through the whole stock flow; `make crossings` runs the crossings; `make results` writes the results table above from the last sign-off in the tree, and `make datasheet` the datasheet's tables and plots.

## CPU time of the benches

Measured in the whole `.ci/run` on a clean clone of commit ec29b90 on this machine (8 cores), one ngspice thread a run, from the first and last file of each run's folder. Runs shared the machine with up to seven others, so these folder times are at or above each run's CPU time. The flow runs OpenROAD on two threads, so its CPU time is above its folder time (about 3 CPU-minutes in a `signoff sim` run). CI runs on the developer's machine, which may have only 2 cores; the sign-off's budget is 180 CPU-minutes.

| bench | runs in `signoff run` | time a run | in all |
|---|---|---|---|
| search_high | 3 corners | 12.8 to 15.7 min | 43.5 min |
| search_low | 3 corners | 13.3 to 14.2 min | 41.1 min |
| startup | 3 corners x 10 seeds | 45 to 62 s | 25.4 min |
| coverage | 3 corners | 7.2 to 7.6 min | 22.0 min |
| model | 3 corners x 10 samples | 16 to 33 s | 11.2 min |
| model_agree | 3 corners | 61 to 65 s | 3.2 min |
| flow | once | 133 s | 2.2 min |
| prescaler | 3 corners | 31 to 40 s | 1.8 min |
| devices | 3 corners | 26 to 29 s | 1.3 min |
| phase_noise | 3 corners | 19 to 26 s | 1.1 min |
| powerdown | ff_hot | 47 s | 0.8 min |
| logic | once | 38 s | 0.6 min |
| locking | ss_cold | 36 s | 0.6 min |
| power | tt | 18 s | 0.3 min |
| cal_smoke | tt | 3 s | |
| buffer | 3 corners | under 1 s | |

The whole `.ci/run` took 159 CPU-minutes (9458 s user, 101 s system) and 24.9 minutes on 8 cores (`time` of `.ci/run`, with the pytest suite, the Verilator build, the layout, the logic's synthesis, both configurations and their four planted faults). On 2 cores this is about 80 minutes by arithmetic; that was not run. The other long benches ran 15 to 25% longer a run than in the clean-clone run of 2406b88 (coverage 7.2 to 7.6 min against 5.8 to 5.9); the machine's load and the plate-bias change both lie between the two runs, and they were not separated. The block benches that no row reads (tail, pushing, gm and the others) do not run in `signoff run`; one `signoff sim` run of the pushing bench at its three corners took 70 CPU-seconds.

## Files

```
spice/      one block a file                  bench/     ngspice decks, bench/measure.py and post scripts
layout/     core.py, the drawn core           rtl/       vinmode_cal.sv, co-simulation wrapper, Makefile
model/      the Python model and its three command benches (model, model_agree, phase_noise)
bench/logic/  the logic's self-checking bench and reset test in Icarus, and the model's table at tt
flow/       the logic through the stock OpenROAD flow: config.mk, SDC, run.py, report.tcl
signoff/    vinmode.limits.toml and vinmode_core.limits.toml (copies of the locked limits),
            vinmode.toml, vinmode_core.toml, pending
crossings/  the crossings' configuration and run script
tests/      pytest: measurement code, the model, the tools and the logic in Icarus; cases/, faults/
docs/       datasheet.md and its plots (generated), review.md, design-notes.md,
            crossings.md (generated), vinmode_core.png (generated)
tools/      setup, results.py, datasheet.py, merge_fingers.py, netlist_spice.py
```
