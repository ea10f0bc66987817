# Design review

The plan was reviewed before design by reading the specification, the locked limits and the first architecture; a second review of the plan followed. Each finding below holds a failing case, its fix, and the run or test that shows it handled. A row whose part is not built yet says so and stands in `signoff/pending`.

| finding | failing case | severity | fix | shown by |
|---|---|---|---|---|
| R1 coverage at the corners | high band code 30 at ff_hot rises 3.7 to 5%, past 2.36 GHz | high | each band end gets its own MIM and junction spread; codes 1 and 30 placed at about 1.99/1.62 GHz and 2.63/2.25 GHz at tt; fixed tank capacitance is inverted lvt gate, which moves under 5% with corner | coverage bench at tt, ss_cold, ff_hot (schematic). The bank unit uses 4 x 4 um MIM plates, not 8 x 8 (see the design notes); the extracted-core coverage is pending with the core layout |
| R2 coil mode inductances | low band off by up to 17% when sized from the paper's geometry | high | the coil netlist's own formulas, with signs of its K cards derived from its section orientation | coil bench: L and Q per mode against the formulas |
| R3 power-down over 5 uA | flops clocked by refclk in power-down | high | refclk gated by raw en ahead of the synchroniser (`rtl/vinmode_cal.sv`) | tests/test_cal_search.py (reset and power-down cases); the powerdown bench runs the analog top alone: the logic as synthesised cells waits for the flow and is pending |
| R4 start-up timing point | timing from osc_en and reading the LO pins hides 150 ns of growth | high | en drives tail, buffers and prescaler directly; pairs close from a latch transparent while en is low; t90 taken at the ap-an envelope from the en pin | startup bench; tests/test_cal_search.py (pair closes with en, before any refclk edge) |
| R5 tail too slow at ss_cold | 3 pF mirror gate slewed by 50 uA | high | 170 uA or more of reference at ss_cold, gate held at vss while off so it need not slew, no filter | tail bench: t90 1.3 ns at ss_cold |
| R6 en_buf undriven | pre stuck, done at code 0; or 0.8 mA in power-down | medium | en drives both buffers and the prescaler; pre and buffer outputs held low while en is low | lobuf and prescaler benches (off current, out low) |
| R7 end codes | tgt below code 31 counts code 32, wrapping to 0 | high | no neighbour count at c = 31; absolute distances | tests/test_cal_search.py end-code cases, both bands, and that code 0 is never visited on the way to 31 |
| R8 polarity gates off at ss_cold | NMOS overdrive 0.05 V at 0.85 V rest | high | lvt transmission gates; a wide pair for a low rest voltage; a .dc on-resistance bench | polsw bench at each corner |
| R9 stale synchronisers close the wrong pair | high-band wake after a low-band power-down | high | the pair at wake comes from the latch; the sequence starts once the synchronisers fill, and their first values are no change | tests/test_cal_search.py wake cases; cal_smoke bench (pair_overlap = 0) |
| R10 CI time and residual rounding | 11 CPU-hours of sign-off; tgt in 2 MHz units | high | frequency transients from an .ic near full amplitude; co-simulations first with `minutes`; tgt in MHz | CPU times recorded in the README: the whole sign-off took 154 CPU-minutes, each co-simulation 15 to 24 and ending when done rises; the model's 1 MHz target sweep is pending with the model |
| S1 band arriving just after en | band changes 0.2 ns after en: the latch holds the old band, the synchronisers fill with the new one and, as first values are no change, done rises with the wrong pair closed | high | once the synchronisers fill, the synchronised band is compared with the band the pairs use; a difference is a band change: both pairs open, the new band is taken, and the search restarts | tests/test_cal_search.py (band after en, both directions); cal_smoke bench second case (late_even_on = 1, late_odd_on = 0) |
