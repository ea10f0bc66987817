# Design review

The plan was reviewed before design by reading the specification, the locked limits and the first architecture; a second review of the plan followed, the first cut was run again at the crossings and read (R11 to R21), the whole build was run again by second methods (R22 to R33), and the runs were repeated once they gave equal figures (R34 to R42); a 500 ns wake from power-down, read against a settled run, gave R43. Each finding below holds a failing case, its fix, and the run or test that shows it handled. A row still open stands in `signoff/pending` with its reason.

| finding | failing case | severity | fix | shown by |
|---|---|---|---|---|
| R1 coverage at the corners | high band code 30 at ff_hot rises 3.7 to 5%, past 2.36 GHz | high | each band end gets its own MIM and junction spread; codes 1 and 30 placed at about 1.99/1.62 GHz and 2.63/2.25 GHz at tt; fixed tank capacitance is inverted lvt gate, which moves under 5% with corner | coverage bench at tt, ss_cold, ff_hot (schematic). The bank unit uses 4 x 4 um MIM plates, not 8 x 8 (see the design notes); the extracted-core coverage is pending with the core layout |
| R2 coil mode inductances | low band off by up to 17% when sized from the paper's geometry | high | the coil netlist's own formulas, with signs of its K cards derived from its section orientation | coil bench: L and Q per mode against the formulas |
| R3 power-down over 5 uA | flops clocked by refclk in power-down | high | refclk gated by raw en ahead of the synchroniser (`rtl/vinmode_cal.sv`) | tests/test_cal_search.py (reset and power-down cases); the powerdown bench at ff_hot holds the logic as its synthesised kit cells (make logic, tools/netlist_spice.py) with refclk running, row powerdown |
| R4 start-up timing point | timing from osc_en and reading the LO pins hides 150 ns of growth | high | en drives tail, buffers and prescaler directly; pairs close from a latch transparent while en is low; t90 taken at the ap-an envelope from the en pin | startup bench; tests/test_cal_search.py (pair closes with en, before any refclk edge) |
| R5 tail too slow at ss_cold | 3 pF mirror gate slewed by 50 uA | high | 170 uA or more of reference at ss_cold, gate held at vss while off so it need not slew, no filter | tail bench: t90 1.3 ns at ss_cold |
| R6 en_buf undriven | pre stuck, done at code 0; or 0.8 mA in power-down | medium | en drives both buffers and the prescaler; pre and buffer outputs held low while en is low | lobuf and prescaler benches (off current, out low) |
| R7 end codes | tgt below code 31 counts code 32, wrapping to 0 | high | no neighbour count at c = 31; absolute distances | tests/test_cal_search.py end-code cases, both bands, and that code 0 is never visited on the way to 31 |
| R8 polarity gates off at ss_cold | NMOS overdrive 0.05 V at 0.85 V rest | high | lvt transmission gates; a wide pair for a low rest voltage; a .dc on-resistance bench | polsw bench at each corner |
| R9 stale synchronisers close the wrong pair | high-band wake after a low-band power-down | high | the pair at wake comes from the latch; the sequence starts once the synchronisers fill, and their first values are no change | tests/test_cal_search.py wake cases; cal_smoke bench (pair_overlap = 0) |
| R10 CI time and residual rounding | 11 CPU-hours of sign-off; tgt in 2 MHz units | high | frequency transients from an .ic near full amplitude; co-simulations first with `minutes`; tgt in MHz | CPU times recorded in the README from the whole run; the model bench sweeps every 1 MHz target of both bands with 64 counter phases (row residual, 3 corners x 10 samples) |
| S1 band arriving just after en | band changes 0.2 ns after en: the latch holds the old band, the synchronisers fill with the new one and, as first values are no change, done rises with the wrong pair closed | high | once the synchronisers fill, the synchronised band is compared with the band the pairs use; a difference is a band change: both pairs open, the new band is taken, and the search restarts | tests/test_cal_search.py (band after en, both directions); cal_smoke bench second case (late_even_on = 1, late_odd_on = 0) |
| R11 coverage at the bounding corners and on the drawn core | ss_cold with resistors and capacitors low: low band code 30 at 1.720 GHz; the drawn wiring lowers every frequency | high | the extremes take the passives against the transistors; the range is widened and centred on the extracted core, with the wiring as the fixed capacitance and a smaller tail to narrow the spread | coverage bench at tt, ss_cold and ff_hot on the extracted core, which prints each band end's margin; rows step_low and step_high hold the largest in-band step below 21 MHz; the crossings record (docs/crossings.md) |
| R12 supply pushing | -209 MHz/V in the low band at code 16 | medium | the pushing bench prints MHz/V per band for the datasheet; the gate capacitors on vdd are gone and the tail is smaller; a supply-independent tail reference is not built | pushing bench (block bench, no row): -185 and -102 MHz/V at tt, code 16; the tail bench's supply move (49% at tt) shows the tail as the cause. The pushing rows and a supply-independent tail are not built: signoff/pending, tail_supply |
| R13 README figures from other runs | search_high at ff_hot read differently in a clean run | medium | tools/results.py writes the README's table from one run's values.csv, naming the commit, date and command | tests/test_results.py; `make results` |
| R14 phase-noise terms | one core's power with both cores' noise, a passive Q_L, no tail term | medium | the model's Leeson estimate with the locked pair's tank and the tail's AM-to-PM term | phase_noise command bench (model/noise_bench.py): both cores' tank and power, Q_L from the passive tank, the tail's .noise at 1 MHz and df/dI from transients at +-5% tail current, each term printed; rows pn_low and pn_high. The tail's reference chain was strengthened to meet them (design notes, Tail) |
| R15 co-simulation frequencies read low | 25 ps steps read 1.2 to 1.5% low | medium | the model's transistor reference is shown converged by halving its step | model_agree command bench (model/agree_bench.py): the reference transient's frequency moves under 0.05% when its step is halved, or the bench fails; row model_agreement at each corner |
| R16 polarity budget | the 30 Ohm budget is missed (555 Ohm at ss_cold) while every run locks | low | the budget is the locking range: the detuning in bank units at which the phase error reaches 15 degrees, at least 2 at ss_cold | locking bench, rows locking_low and locking_high at ss_cold |
| R17 off switches beyond the devices' range | off plates at vdd swing to 2.40 V at tt | high | off plates rest at 0.56 vdd from vinmode_platebias; on plates at 0.11 vdd; gate lines decoupled | devices bench, row device_voltage at tt, ss_cold and ff_hot; met at tt and ss_cold, missed at ff_hot (signoff/pending, with its reason) |
| R18 CI budget once the model, faults and flow land | 192 to 340 CPU-minutes | high | the extracted core is simulated with its fingers merged (tools/merge_fingers.py); the circuit fault reruns a short row (powerdown, one corner) | the CPU table in the README, from the whole run |
| R19 a circuit fault in the drawn core reaches no simulation | a patch to the core's schematic moves only lvs | medium | circuit faults go into blocks that stay schematic | tests/faults/tail_switch_lvt.patch (the tail), caught by the powerdown row |
| R20 the kit's corners do not bound the tank | resistors low with capacitors high at ff, 85 C, 1.98 V | medium | the mixed cases run as crossings by plain decks that take the kit's resistor and capacitor files | crossings/run.py, docs/crossings.md |
| R21 a 1% spare and a 20 MHz step cannot both hold | 20.5 to 20.7 MHz at ff_hot's band tops | medium | the step budget is below 21 MHz; the spread is lowered by a smaller swing | rows step_low and step_high on the coverage bench |
| R22 device voltages at ff_hot | bit line b4 at 2.029 V at ff_hot, low band, code 31, from the tank's common mode at 2f0 and 4f0 through the switches' gate capacitance | high | keep every gate rail and body inside the supply | devices bench, row device_voltage: 1.84, 1.65 and 2.03 V at tt, ss_cold and ff_hot with the new start; the rails inside the supply are not built (signoff/pending, device_voltage) |
| R23 coverage start stalls and moves band ends | ff, 85 C, 1.98 V, resistors low, capacitors high: step collapses to 1e-18 s at 451 ps; a band end reads 0.09% apart by the transient before it | high | every frequency and device transient starts from a reset circuit's operating point with 0.3 pC into core a's tank; a transient stops after a set count of time points and the bench fails | coverage, coverage_ends, devices, pushing and locking benches; row start_history (coverage's first code read again at its end: 0 at every corner); the stalled crossing copy stopped at 451 ps after 5000 points; coverage_ends at both mixed crossings (design notes, Simulation; signoff/pending, crossing rows) |
| R24 residual misses with more samples | ff_hot, 30 samples: 11.33 to 12.07 MHz | high | count both edges of pre (1 MHz a count) and narrow the spread | model bench, rows residual (12 MHz) and residual_margin (11.5 MHz, 10 samples at each corner): 9.65, 8.73 and 11.11 MHz at tt, ss_cold and ff_hot with both edges counted; the narrower spread is left to the tail (signoff/pending, tail_supply) |
| R25 the tail sets the phase noise | tail's AM-to-PM term about -110.6 dBc/Hz in the low band at tt | medium | quieten the tail at 1 MHz and lower df/dI | phase_noise prints the tail's term per band (-110.6, -109.7 and -111.8 dBc/Hz, low band, tt, ss_cold, ff_hot) and the figure of merit; the tail bench prints the output noise at 1 MHz by contributor (88 pA/sqrt(Hz) at tt, the reference chain first). The quiet tail is not built: signoff/pending, tail_noise |
| R26 power-down logic from a hand-written parser | tools/netlist_spice.py against the routed logic's write_cdl | low | the powerdown bench takes the routed logic through write_cdl | not built: signoff/pending, powerdown_routed_logic |
| R27 a new user waits without a sign | `make wake` silent for its whole run | low | the wake prints each step of the search; the README states the measured CPU time | not built: signoff/pending, wake_progress |
| R28 a filtered tail gate drifts after calibration | bypass timed from en leaves the gate short; a 10 us supply ramp ends the bypass early | medium | a bypass from a copy of the diode that ends when the gate matches; a tail-bench settling row | not built: signoff/pending, tail_noise and tail_bypass_match. A candidate on the tail alone met the settling after en and after a 10 us ramp with ten seeds (design notes, Tail) |
| R29 a decoupled centre tap raises the 2f0 common mode | ct resonance near 2.0 to 2.3 GHz | medium | no capacitor at ct unless the tail's noise needs it; devices at ff_hot, code 31, with and without it | not built: signoff/pending, ct_common_mode and device_voltage; no capacitor sits at ct |
| R30 a both-edge count gated by one window stays even | one window synchroniser gives even counts, 2 MHz again | high | a window synchroniser for each edge of pre; the model counts floor(f·T_win/8 + φ) | tests/test_cal_search.py (every window's reading equals the unit times the edges counted, at 30, 50 and 70% duty), tests/test_model_search.py (odd counts, 16 and 1 MHz units), the logic bench (row logic_bench) |
| R31 the supply row fails on the output device alone | mirror output conductance 0.64 to 0.66 mA/V | medium | cascoded or long output, at most 0.3 mA/V | the tail bench prints the output's conductance (0.70, 0.77 and 0.65 mA/V) and its margin past saturation; the long or cascoded output is not built: signoff/pending, tail_supply |
| R32 a clock gate on pre after its clock tree | root buffers toggle at 106 to 158 MHz while holding | low | the tree from the gate's output, pre unbuffered to the gate | not built: signoff/pending, logic_power_budget |
| R33 one co-simulation gives two answers | search_high at ss_cold: code 0 in the wrong band in seven of eight runs | high | d_cosim's output record starts as uninitialised memory and drops a change equal to it: the bench-only wrapper primes every output before en and the benches hold the outputs off the pins until 20 ns; the logic never raises done while its recount says the wrong band | six runs of search_high at ss_cold with equal figures, one with the heap filled by the dropping pattern (design notes, Co-simulation; signoff/pending, cosim_output_record, tool); the logic bench's four wakes with the oscillator held in the other band, tests/test_cal_search.py, and cal_smoke's held wake (rows stuck_band_done, stuck_band_pair, stuck_band_retries) |
| R34 the coverage count does not wait for the on plates' rail | vlow dips from 0.183 to 0.064 V at start and recovers over 250 ns; code 30 reads 1.6981 GHz where it settles at 1.7002 GHz | medium | a plate-bias rail that returns within 1 mV in 10 ns | not built: signoff/pending, crossing_spare_ss_cold_rhigh_clow |
| R35 the search sweep starts from the old kick | bench/search.inc and bench/power.sp start from the .ic without a reset | medium | start the sweep as the frequency benches do | not built: signoff/pending, search_sweep_start |
| R36 no guard on a flop clocked ahead of the gate | such a flop draws about 0.3 uA at ff_hot in power-down, under what the powerdown row sees | low | a test of the synthesised netlist's clock sources | not built: signoff/pending, logic_clock_source_test |
| R37 a supply ramp with en high leaves the logic unreset | every flop and the band latch power up at random | medium | the datasheet's power-up rule and a logic-bench case from random state | the datasheet's Pins and Operation state the rule; the bench case is not built: signoff/pending, logic_power_up_case |
| R38 the filter's resistor uses up the tail's noise | 100 kOhm and 30 pF give 32 to 43 pA/sqrt(Hz) at the output | medium | small R, large C, the resistor at most a third of the budget; the tail bench prints noise by contributor | the tail bench's contributors on the present tail; the filter is not built: signoff/pending, tail_noise (the candidate's resistor read 18.8 to 23.6 pA/sqrt(Hz), design notes, Tail) |
| R39 a bypass ended on a copy leaves the copy's offset | 1 to 2 mV between the copy and the diode, 0.7% at 1 us | medium | short the filter's resistor after the bypass so the diode settles the gate; the settling row with the mismatch seeds | not built: signoff/pending, tail_noise (the candidate's phase 2 does this, design notes, Tail) |
| R40 a constant-gm reference doubles the mixed crossings' gap | 1/(mu R^2) raises the resistor's 1.20 ratio to 1.44 | medium | a reference no more resistor-dependent than the present one, or none | not built: signoff/pending, tail_supply (the candidate's Vgs/R reference reads 1.39, a resistor-free loop found no operating point, design notes, Tail) |
| R41 a larger output tunes the centre tap onto 4f0 | 0.3 to 0.45 pF on ct with 1.94 nH resonates at 5.4 to 6.6 GHz | medium | about 10 Ohm between the output and ct; devices at the codes nearest the resonance | not built: signoff/pending, ct_common_mode |
| R42 codes 0 and 31 do not bound the device voltages | 2.036 V at low-band code 8 at ff_hot | high | run codes across the range in both bands, each bit's own plates | not built: signoff/pending, device_voltage |
| R43 start-up timed on its own plateau | 90% held only 180 to 310 ns after en: the plate rails rested at vdd | high | divider switches above vlow; 80 ns record against a settled run | startup bench; tests/test_startup_post.py |
