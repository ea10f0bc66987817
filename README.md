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
| vinmode_platebias | spice/vinmode_platebias.sp | divider that rests the off units' plates at 0.56 vdd and the on units' at 0.11 vdd while a pair is closed |
| vinmode_tail | spice/vinmode_tail.sp | res_high_po reference, lvt mirror into the centre tap |
| vinmode_lobuf | spice/vinmode_lobuf.sp | MIM-coupled, self-biased three-stage buffer and driver, output low while disabled |
| vinmode_tspc | spice/vinmode_tspc.sp | four TSPC divide-by-2 stages |
| vinmode_core | spice/vinmode_core.sp, layout/core.py | gm, banks, polsw and plate bias: the drawn core, mirror-symmetric about the axis through polsw; its wiring is the tank's fixed capacitance |
| vinmode | spice/vinmode.sp | the analog top: core, coil, tail, both buffers, prescaler |
| vinmode_cal | rtl/vinmode_cal.sv | calibration logic: band latch, gated refclk, successive approximation, nearer of the last two codes |

![vinmode_core layout](docs/vinmode_core.png)

The core's layout (picture above, written by layout/core.py) holds both pairs as mirror images with their fingers interdigitated, the banks' units in columns with a dummy at each end, and the polarity switches, mode capacitors and plate bias on the axis. The tank lines run on the top metal to four pins on the outer edges, where the coil lands.

## Results

Every figure below comes from one whole sign-off run (`make test`) and is written into this page by tools/results.py from that run's values.csv. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors low) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors high). "extracted" is the drawn core's extraction, with the rest of the analog top as schematic; "schematic" is a bench that does not hold the core. Rows still open are listed in `signoff/pending`.

<!-- results: written by tools/results.py, do not edit by hand -->
<!-- results end -->

The crossings that the kit's corners do not give (passives with the transistors, fast and slow at 85 C and 1.62 V, resistors and capacitors apart) run once outside CI with `make crossings`, whose generated record is [docs/crossings.md](docs/crossings.md). Supply pushing per band comes from the pushing bench (`signoff sim signoff/vinmode.toml pushing --corner tt`) and goes into the datasheet; it holds no row. Not built yet, and so not measured: the model (residual after the full-window search, agreement with the transistors, its Leeson estimate), the logic's bench, reset test and flow, the logic's power and leakage, and the datasheet. They stand in `signoff/pending`.

## Commands

The project needs the chip machine's tools on PATH: ngspice 45 with Verilator (`ngspice vlnggen`) for the co-simulation, Icarus Verilog for the logic tests, Magic, Netgen and KLayout for the drawn core, Python 3 with NumPy, pytest and the klayout module, and `signoff`, the project's sign-off command. `tools/setup` installs what is missing from the package registries and stops with a message for a tool that only the machine image provides.

A whole wake and search at typical, from power-down, with the logic co-simulated on the transistor circuit and the core drawn and extracted; it prints the found code, the LO frequency at that code and the time from en to done (15 to 25 CPU-minutes):

    make wake

The tests: the pytest suite, then the whole sign-off of each configuration in `signoff/` (the drawn core, `signoff/vinmode_core.toml`, then the IP, `signoff/vinmode.toml`), then the open items:

    make test

`signoff` ends each run with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`; `make test` passes then, and fails on SIGNOFF FAIL. `make layout` draws the core (build/gds/vinmode_core.gds), extracts it and merges each transistor's fingers into one instance for the benches (tools/merge_fingers.py); `make crossings` runs the crossings; `make results` writes the results table above from the last sign-off in the tree.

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
spice/      one block a file                  bench/     ngspice decks, bench/measure.py and post scripts
layout/     core.py, the drawn core           rtl/       vinmode_cal.sv, co-simulation wrapper, Makefile
signoff/    vinmode.limits.toml and vinmode_core.limits.toml (copies of the locked limits),
            vinmode.toml, vinmode_core.toml, pending
crossings/  the crossings' configuration and run script
tests/      pytest: measurement code, the tools and the logic in Icarus; cases/, faults/
docs/       review.md, design-notes.md, crossings.md (generated), vinmode_core.png (generated)
tools/      setup, results.py, merge_fingers.py
```
