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
| vinmode_polsw | spice/vinmode_polsw.sp | four lvt transmission gates and the two 13.2 x 13.2 um mode capacitors |
| vinmode_bank_unit | spice/vinmode_bank_unit.sp | MIM (4 x 4 um), NMOS switch, MIM, biased from the inverted bit through 48 kOhm |
| vinmode_bank | spice/vinmode_bank.sp | 31 units a core, bit i as 2^i instances |
| vinmode_tail | spice/vinmode_tail.sp | res_high_po reference, lvt mirror into the centre tap, 5.5 mA at tt |
| vinmode_lobuf | spice/vinmode_lobuf.sp | MIM-coupled, self-biased three-stage buffer and driver, output low while disabled |
| vinmode_tspc | spice/vinmode_tspc.sp | four TSPC divide-by-2 stages |
| vinmode_core | spice/vinmode_core.sp | gm, banks, polsw and the fixed tank capacitance (inverted lvt channels) |
| vinmode | spice/vinmode.sp | the analog top: core, coil, tail, both buffers, prescaler |
| vinmode_cal | rtl/vinmode_cal.sv | calibration logic: band latch, gated refclk, successive approximation, nearer of the last two codes |

## Results

Every figure below comes from an ngspice run of the schematic (no layout is drawn yet) with the kit's devices, through `signoff sim` or `signoff run` of `signoff/vinmode.toml`, at the corner named. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). Open rows are listed in `signoff/pending`.

Figures from `signoff sim` of each bench at each corner on the schematic; the search rows come from the whole circuit with the logic co-simulated. The start-up figures are the worst of 10 mismatch seeds at each corner.

| row | limit | tt | ss_cold | ff_hot | bench | from |
|---|---|---|---|---|---|---|
| low band, code 30 (second-lowest) | at most 1.70 GHz | 1.610 | 1.610 | 1.610 | coverage | schematic |
| low band, code 1 (second-highest) | at least 1.90 GHz | 1.996 | 2.085 | 1.926 | coverage | schematic |
| high band, code 30 | at most 2.36 GHz | 2.240 | 2.167 | 2.289 | coverage | schematic |
| high band, code 1 | at least 2.52 GHz | 2.629 | 2.605 | 2.632 | coverage | schematic |
| largest step in the low band | 16 MHz (budget) | 16.0 | 18.3 | 13.8 | coverage | schematic |
| largest step in the high band | 16 MHz (budget) | 15.1 | 18.1 | 12.7 | coverage | schematic |
| start-up, low band, en to 90% of the ap-an envelope | at most 150 ns | 5.2 | 5.6 | 5.1 | startup | schematic |
| start-up, high band | at most 150 ns | 5.6 | 8.0 | 5.3 | startup | schematic |
| polarity error, low band (commanded 0 deg) | at most 15 deg | 0.05 | 0.06 | 0.04 | startup | schematic |
| polarity error, high band (commanded 180 deg) | at most 15 deg | 0.05 | 0.10 | 0.06 | startup | schematic |
| short-window search, low band, 1830 MHz: gap to the static sweep's best code | at most 4 codes | 1 | 1 | 1 | search_low | schematic |
| short-window search, high band, 2440 MHz | at most 4 codes | 1 | 0 | 1 | search_high | schematic |
| wake: en to done, high band | at most 6 us at tt | 4.76 | 4.76 | 5.45 | search_high | schematic |
| phase noise at 1 MHz, low band (Leeson estimate) | at most -105 dBc/Hz (stretch -110) | -113.1 | -115.9 | -114.1 | phase_noise | schematic |
| phase noise at 1 MHz, high band (Leeson estimate) | at most -105 dBc/Hz (stretch -110) | -112.4 | -114.7 | -113.3 | phase_noise | schematic |
| phase-noise difference between the bands | stretch: 3 dB | 0.69 | 1.21 | 0.74 | phase_noise | schematic |
| supply power, worse band (high), analog top | at most 20 mW at tt | 14.0 | | | power | schematic |
| power-down current, analog top | at most 5 uA at ff_hot | | | 0.26 | powerdown | schematic |
| prescaler: highest input that divides by 16 | at least 2.7 GHz | 3.5 | 3.1 | 3.5 | prescaler | schematic |
| buffer bias loop phase margin | at least 45 deg | 69.4 | 67.8 | 75.2 | buffer | schematic |
| band arriving 0.2 ns after en: wrong pair at the end | 0 | 0 | | | cal_smoke | logic in d_cosim |
| both pairs closed at once | 0 | 0 | | | cal_smoke | logic in d_cosim |

At tt the search found code 12 in the high band, with the LO at 2.429 GHz for a 2440 MHz target (best code 11, 2.443 GHz), and code 11 in the low band, with the LO at 1.821 GHz for 1830 MHz (best code 10); one count of the short window is 32 MHz. These frequencies come from 25 ps steps, which read about 1.5% low, in both the co-simulation and its static sweep. The power figure leaves out the logic, whose power comes from its flow, and the power-down figure leaves out the logic's leakage; neither exists yet. Not built yet, and so not measured: the residual after the full-window search and the model's agreement (the model), the logic's bench, reset test and flow, the core layout and the extracted-core runs. They stand in `signoff/pending`.

Other block figures (block benches, not rows of the specification): the coil gives L_even = 8.12 nH and L_odd = 3.42 nH (ratio 2.37, within 0.7% of the netlist formulas), Q 9.6 and 9.75 (coil bench, tt). A bank unit steps 17.2 fF on against 2.7 fF off, Q 43 at 2.5 GHz (bank bench, tt). The tail gives 5.55, 3.86 and 7.47 mA at tt, ss_cold and ff_hot and reaches 90% within 2.2 ns of en (tail bench). The polarity gates measure 40 Ohm at the rest voltage at tt and up to 555 Ohm at ss_cold (polsw bench), over their 30 Ohm budget.

## Commands

The project needs the chip machine's tools on PATH: ngspice 45 with Verilator (`ngspice vlnggen`) for the co-simulation, Icarus Verilog for the logic tests, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. `tools/setup` installs what is missing from the package registries and stops with a message for a tool that only the machine image provides.

A whole wake and search at typical, from power-down, with the logic co-simulated on the transistor circuit; it prints the found code, the LO frequency at that code and the time from en to done (15 to 25 CPU-minutes):

    make wake

The tests: the pytest suite, then the whole sign-off (`signoff run signoff/vinmode.toml`), then the open items:

    make test

`signoff` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`; `make test` passes then, and fails on SIGNOFF FAIL.

## CPU time of the benches

Measured in a whole `.ci/run` on a clean clone on this machine (8 cores), one ngspice thread a run. CI runs on the developer's machine, which may have only 2 cores; the sign-off's budget is 180 CPU-minutes.

| bench | runs in `signoff run` | CPU a run | CPU in all |
|---|---|---|---|
| search_low | 3 corners | 17 to 23 min | 60.5 min |
| search_high | 3 corners | 15 to 24 min | 56.6 min |
| coverage | 3 corners | 7 min | 21.1 min |
| startup | 3 corners x 10 seeds | 21 to 34 s | 12.7 min |
| prescaler | 3 corners | 41 to 47 s | 2.2 min |
| phase_noise | 3 corners | 11 to 14 s | 0.6 min |
| power | tt | 32 s | 0.5 min |
| powerdown | ff_hot | 8 s | 0.1 min |
| buffer | 3 corners | under 1 s | |
| cal_smoke | tt | 2 s | |

The whole run took 154 CPU-minutes and 31 minutes on 8 cores (`time` of `.ci/run`, with the pytest suite and the Verilator build). Single runs made beside other work while designing took up to twice as long.

## Files

```
spice/    one block a file                 bench/   ngspice decks, bench/measure.py
rtl/      vinmode_cal.sv, co-simulation wrapper, Makefile for the Verilator library
signoff/  vinmode.limits.toml (copy of the locked limits), vinmode.toml, pending
tests/    pytest: measurement code and the logic in Icarus
docs/     review.md (design review findings), design-notes.md (design failures)
tools/    setup
```
