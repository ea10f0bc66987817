# Model

The model of Vinmode in Python with NumPy. Its parameters come from ngspice runs of the whole analog top at the corner and sample of the sign-off run (the drawn core's extraction, the rest schematic), so it moves with the design. Three command benches use it: `model` (the full-window search over every target), `model_agree` (the model against a transistor transient at code 16) and `phase_noise` (the Leeson estimate).

## Frequency per code

    f(code, band) = 1 / (2 pi sqrt(L_band (C_fix,band + k_band sum_i b_i dC_i,band)))

| parameter | source |
|---|---|
| L_band | .ac of the coil alone, all four ports driven in the mode's phase: the inductance that one core sees, fitted at 0.98, 1.00 and 1.02 of the band's centre (1.8 and 2.44 GHz) |
| dC_i,band | .ac of the running ip (en high, the band's pair closed) at code 0 and with each bit alone: test currents across both cores in the mode's phase, the capacitance from the susceptance at 0.95 and 1.05 of the centre. Each unit has its own mismatch draw, so each bit's step carries the sample's |
| C_fix,band, k_band | fitted so that the model meets transients at codes 0 and 31 exactly. k (0.92 to 0.95) is the bank's large-signal share of its small-signal step; C_fix holds the pairs, switches, wiring, buffers' inputs and every unit off |

Each transient runs in an ngspice session of its own from the operating point, started by 0.3 pC into core a's tank. The fit's transients take 5 ps steps; model_agree's reference at code 16 takes 2.5 ps and must move under 0.05% at 1.25 ps. The frequency settles to its final value by a geometric series, so three two-cycle frequencies between the differential zero crossings 6 to 12 give it by Aitken's extrapolation (`model.tank.aitken`). All sessions of one run hold the same netlist, so the sample's seed draws the same mismatch in each.

## Counter and search

`model.search` follows rtl/vinmode_cal.sv step for step. The counter reads count = floor(f / 8 · T_window + phase), both edges of pre in a window of 16 refclk cycles (short, 16 MHz a count) or 256 (full, 1 MHz a count), phase in [0, 1) where the window opens within a half cycle of pre. The logic compares 16 · count or count with its reference in 13-bit arithmetic (`compare`). The search checks the band at code 16 against 2100 MHz and, while the count reads the other band, opens the pairs and checks again without end, so a table on the wrong side gives no code (None). It then runs the successive approximation from bit 4 to bit 0, keeping a bit while the count is above tgt, and keeps the nearer of the last two codes (a tie keeps the lower code); it ends at 31 without a count at a code 32. `search(freqs_hz, tgt_mhz, win, phase, band=None)` returns (band, code), with the band pin set as a user sets it (high above 2100 MHz) unless it is given; `walk` returns every count as well.

The model bench searches every 1 MHz target of both bands (1700 to 1900 and 2360 to 2520 MHz) at 64 phases with the full window and prints the worst |f(code) - target| as `residual_mhz`. It writes `model.json` in the run's folder: the parameters, f per code per band, and the worst error per target.

## Phase noise

`model.leeson` holds Leeson's estimate, L(df) = 10 log10(2 F k T / P_s (f0 / (2 Q_L df))^2), and the tail's AM-to-PM term, L_tail = 10 log10((df0/dI_tail)^2 i_n,tail^2 / (2 df^2)), which add in power. The phase_noise bench takes, at code 16 in each band:

| quantity | source |
|---|---|
| Q_L, R_p | .ac of the passive tank (en low) at the port of core a, which the closed pair ties to core b: Q_L = (f_r / 2)(dB/df) / G at the resonance, R_p = 1/G of the combined tank |
| F | .noise with en high: the noise current of both cores at that port, over 4 k T / R_p |
| P_s, f0 | the mean of the two transients below (5 ps): P_s = vpk^2 / (2 R_p), the power of both cores |
| i_n,tail | .noise of the tail alone at 1 MHz, its centre tap held at the running rest voltage |
| df0/dI_tail | two transients with 5% of the tail's current added and taken away at the centre tap |

The bench also prints the figure of merit, FoM = L(1 MHz) - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW) (`model.leeson.fom_dbc`), where P is the supply power of the whole ip, vsupply's voltage times its mean current from crossing 10 to the end of the two transients.

It is an estimate, not a phase-noise simulation: ngspice has no periodic noise analysis. It leaves out flicker up-conversion in the pairs, the buffers', prescaler's and supply's noise, and the running pairs' own output conductance, so Q_L reads high.
