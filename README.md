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

RESULTS_TABLE

## Commands

The project needs the chip machine's tools on PATH: ngspice 45 with Verilator (`ngspice vlnggen`) for the co-simulation, Icarus Verilog for the logic tests, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. `tools/setup` installs what is missing from the package registries and stops with a message for a tool that only the machine image provides.

A whole wake and search at typical, from power-down, with the logic co-simulated on the transistor circuit; it prints the found code, the LO frequency at that code and the time from en to done (about 35 CPU-minutes):

    make wake

The tests: the pytest suite, then the whole sign-off (`signoff run signoff/vinmode.toml`), then the open items:

    make test

`signoff` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`; `make test` passes then, and fails on SIGNOFF FAIL.

## CPU time of the benches

Measured on this machine, one ngspice thread a run. CI runs on the developer's machine, which may have only 2 cores; the sign-off's budget is 180 CPU-minutes.

CPU_TABLE

## Files

```
spice/    one block a file                 bench/   ngspice decks, bench/measure.py
rtl/      vinmode_cal.sv, co-simulation wrapper, Makefile for the Verilator library
signoff/  vinmode.limits.toml (copy of the locked limits), vinmode.toml, pending
tests/    pytest: measurement code and the logic in Icarus
docs/     review.md (design review findings), design-notes.md (design failures)
tools/    setup
```
