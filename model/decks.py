"""ngspice decks of the model's block runs.

Each transient runs in a session of its own, on the netlist of the .ac deck,
so the sample's seed draws the same mismatch in every session.
"""

from .spice import deck_head

# the bands' centres, where the susceptance fits and the coil's inductance are read
CENTRE_HZ = {0: 1.8e9, 1: 2.44e9}
REST_V = 0.65

# the ip as the project's frequency benches drive it: supply, en and the
# logic's outputs through real impedances, lo pins into the divider's load
IP = """\
vsupply vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k
vev ev 0 0
vod od 0 0
rev ev even_on 1k
rod od odd_on 1k
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
rc4 c4 b4 1k
rc3 c3 b3 1k
rc2 c2 b2 1k
rc1 c1 b1 1k
rc0 c0 b0 1k
xdut vdd 0 en even_on odd_on b4 b3 b2 b1 b0 lo_p lo_n pre vinmode
xloadp lo_p 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xloadn lo_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
rpre pre pre_in 1k
cpre pre_in 0 5f

* test currents across both cores in the mode's phase, open at dc
iprobe_a xdut.an xdut.ap dc 0 ac 1
iprobe_b xdut.bn xdut.bp dc 0 ac 1

* start: 0.3 pC into core a's tank at t = 0. an .ic near full amplitude puts
* about 0.1 a through the coil's dc path, whose release stalled 1.25 ps runs
ikick xdut.an xdut.ap pwl(0 0 10p 3m 110p 3m 120p 0)
"""

# the coil alone with all four ports driven in the mode's phase, as the coil bench
COIL = f"""\
vmct mct 0 {REST_V}
vmap map 0 dc {REST_V} ac 0.5 0
vman man 0 dc {REST_V} ac 0.5 180
vmbp mbp 0 dc {REST_V} ac 0.5 0
vmbn mbn 0 dc {REST_V} ac 0.5 180
xmcoil map man mbp mbn mct vinmode_coil
"""


def band_lines(band):
    """Control lines that close the band's pair and phase the probes and coil drive."""
    even, odd = ("vsup", "0") if band == 0 else ("0", "vsup")
    phase_b, phase_bn = ("0", "180") if band == 0 else ("180", "0")
    return [
        f"alter vev dc = {even}",
        f"alter vod dc = {odd}",
        f"alter iprobe_b acphase = {phase_b}",
        f"alter vmbp acphase = {phase_b}",
        f"alter vmbn acphase = {phase_bn}",
    ]


def code_lines(code):
    return [f"alter vc{bit} dc = {'vsup' if code >> bit & 1 else '0'}" for bit in range(5)]


def coil_lines(band):
    """Inductance and q of the coil seen by one core, from three points about the centre."""
    centre = CENTRE_HZ[band]
    return [
        f"ac lin 3 {0.98 * centre:.6g} {1.02 * centre:.6g}",
        "let y = (i(vman) - i(vmap))/2",
        "let w = 2*pi*real(frequency)",
        "let bw = w*imag(y)",
        "let cm = (bw[2] - bw[0])/(w[2]^2 - w[0]^2)",
        "let lm = 1/(w[0]^2*cm - bw[0])",
        "let qm = 1/(w[1]*lm*real(y[1]))",
        f"echo \"coil_l_b{band} = $&lm\"",
        f"echo \"coil_q_b{band} = $&qm\"",
        "destroy all",
    ]


def susceptance_lines(band, code):
    """Tank capacitance a core in the running circuit from B*w = w^2*C - 1/L at 0.95 and 1.05 of the centre."""
    centre = CENTRE_HZ[band]
    return code_lines(code) + [
        f"ac lin 3 {0.95 * centre:.6g} {1.05 * centre:.6g}",
        "let y = 1/(v(xdut.ap) - v(xdut.an))",
        "let w = 2*pi*real(frequency)",
        "let bw = w*imag(y)",
        "let cm = (bw[2] - bw[0])/(w[2]^2 - w[0]^2)",
        "let lm = 1/(w[0]^2*cm - bw[0])",
        f"echo \"cac_b{band}_c{code} = $&cm\"",
        f"echo \"lac_b{band}_c{code} = $&lm\"",
        "destroy all",
    ]


RISES = (6, 8, 10, 12)


def transient_lines(label, band, code, step_s, stop_s):
    """LO frequency of a transient from the kick, settled by extrapolation.

    As the swing grows and settles the frequency falls to its final value by
    a geometric series (about 0.37 a pair of cycles). Three two-cycle
    frequencies between the differential zero crossings 6 to 12 give the
    settled one by Aitken's formula, f = f3 - (f3 - f2)^2 / ((f3 - f2) - (f2 - f1)),
    within 0.01% of a run settled over 24 cycles. stop_s ends the run a cycle
    and a half past crossing 12 at the .ac's frequency less 8%.
    """
    first, second, third, fourth = RISES
    lines = code_lines(code) + [
        "option klu",
        "save xdut.ap xdut.an",
        f"tran {step_s:.4g} {stop_s:.5g} 0 {step_s:.4g}",
        "let vdiff = v(xdut.ap) - v(xdut.an)",
    ]
    for index, rise in enumerate(RISES):
        lines += [f"let r{index} = 0", f"meas tran r{index} when vdiff=0 rise={rise}"]
    lines += [
        "if r1 <= r0 | r2 <= r1 | r3 <= r2",
        f"  echo \"model: frequency measure failed, {label}\"",
        "  quit 1",
        "end",
        f"let f1 = {second - first}/(r1 - r0)",
        f"let f2 = {third - second}/(r2 - r1)",
        f"let f3 = {fourth - third}/(r3 - r2)",
        f"echo \"{label}_w1 = $&f1\"",
        f"echo \"{label}_w2 = $&f2\"",
        f"echo \"{label}_w3 = $&f3\"",
        "destroy all",
        "delete all",
        "option sparse",
    ]
    return lines


def control(lines):
    return "\n".join([".control", "set num_threads=1", "let vsup = @vsupply[dc]", *lines,
                      "echo \"model_deck_end = 1\"", ".endc", ".end", ""])


def ac_deck(title, header, netlist):
    """The coil per mode and the running tank's capacitance at code 0, each bit and 31."""
    lines = []
    for band in (0, 1):
        lines += band_lines(band)
        lines += coil_lines(band)
        for code in (0, 1, 2, 4, 8, 16, 31):
            lines += susceptance_lines(band, code)
    return deck_head(title, header, netlist) + IP + COIL + control(lines)


def transient_deck(title, header, netlist, label, band, code, step_s, stop_s):
    """One transient a session, so that none starts from another's state. The
    netlist is the .ac deck's, so the seed draws the same mismatch."""
    lines = band_lines(band) + transient_lines(label, band, code, step_s, stop_s)
    return deck_head(title, header, netlist) + IP + COIL + control(lines)


# the tail alone for its output noise: its centre tap held at the running
# rest through a sense source, whose current a noiseless F source copies into
# 1 Mohm (that resistor's own 0.13 pA/rtHz is under 0.1% of the tail's noise)
TAIL = """\
ven_tail en_tail 0 {vdd}
xtailn vdd 0 en_tail ctn vinmode_tail
vct_hold ct_hold 0 dc 0.6 ac 1
vct_sense ctn ct_hold 0
fcopy 0 tail_out vct_sense 1
rcopy tail_out 0 1meg

* a bench current into the centre tap, beside the tail's, for df/dI
itail_step vdd xdut.ct dc 0
"""


def noise_lines(band):
    """Passive tank with en low, then .noise with en high; Q_L, the loss and the noise at the port of core a."""
    centre = CENTRE_HZ[band]
    return [
        "alter iprobe_b acmag = 0",
        "alter ven dc = 0",
        f"ac lin 351 {0.78 * centre:.6g} {1.28 * centre:.6g}",
        "let y = 1/(v(xdut.ap) - v(xdut.an))",
        "let b = imag(y)",
        "let freq = real(frequency)",
        "let found = 0",
        "let i = 1",
        "while i < length(b)",
        "  if found = 0",
        "    if b[i-1] < 0",
        "      if b[i] >= 0",
        "        let found = 1",
        "        let fr = freq[i-1] + (freq[i] - freq[i-1])*(-b[i-1])/(b[i] - b[i-1])",
        "        let g = (real(y[i-1]) + real(y[i]))/2",
        "        let slope = (b[i] - b[i-1])/(freq[i] - freq[i-1])",
        "      end",
        "    end",
        "  end",
        "  let i = i + 1",
        "end",
        "if found = 0",
        f"  echo \"model: no tank resonance in the .ac sweep, band {band}\"",
        "  quit 1",
        "end",
        f"echo \"tank_fr_b{band} = $&fr\"",
        f"echo \"tank_g_b{band} = $&g\"",
        f"echo \"tank_slope_b{band} = $&slope\"",
        "destroy all",
        "alter ven dc = vsup",
        "let fa = fr*0.99",
        "let fb = fr*1.01",
        "noise v(xdut.ap,xdut.an) iprobe_a lin 3 $&fa $&fb",
        "setplot previous",
        "let density = inoise_spectrum[1]",
        f"echo \"tank_noise_b{band} = $&density\"",
        "destroy all",
        "alter iprobe_b acmag = 1",
    ]


def tail_lines(band):
    """The tail's dc current into the running tank (op) and its output noise at 1 MHz with ct at that rest."""
    return [
        "op",
        "let rest = v(xdut.ct)",
        "let current = i(l.xdut.xcoil.lm) - i(l.xdut.xcoil.lt)",
        f"echo \"tail_ct_v_b{band} = $&rest\"",
        f"echo \"tail_ma_b{band} = $&current\"",
        "destroy all",
        "alter vct_hold dc = rest",
        "noise v(tail_out) vct_hold lin 3 0.9meg 1.1meg",
        "setplot previous",
        "let density = onoise_spectrum[1]/1e6",
        f"echo \"tail_noise_b{band} = $&density\"",
        "destroy all",
    ]


def noise_deck(title, header, netlist):
    # results in the const plot, which destroy all keeps
    lines = [f"let {name} = 0" for name in ("rest", "current", "density", "fr", "g", "slope", "found", "i", "fa", "fb")]
    for band in (0, 1):
        lines += band_lines(band) + code_lines(16)
        lines += tail_lines(band)
        lines += noise_lines(band)
    return deck_head(title, header, netlist) + IP + COIL + TAIL + control(lines)


# the swing deck's lone tail on a supply of its own, so that vsupply carries
# the ip's current alone. The noise deck keeps the shared supply because a
# second source there moves its operating point, and Q_L, by about 0.01%
TAIL_APART = "vsupply_tail vdd_tail 0 {vdd}\n" + TAIL.replace("xtailn vdd 0", "xtailn vdd_tail 0")


def swing_deck(title, header, netlist, label, band, code, step_s, stop_s, extra_a):
    """A transient with extra_a more current into the centre tap: frequency, and
    the swing and the supply's mean current over its last window."""
    lines = band_lines(band) + [f"alter itail_step dc = {extra_a:.6g}"]
    lines += transient_lines(label, band, code, step_s, stop_s)
    lines[lines.index("save xdut.ap xdut.an")] = "save xdut.ap xdut.an i(vsupply)"
    at = lines.index("destroy all")
    lines[at:at] = [
        "let late = vdiff*(time ge r2)",
        "let swing = vecmax(abs(late))",
        f"echo \"{label}_vpk = $&swing\"",
        "* supply current, trapezoidal mean from r2 to the end",
        "let n = length(time)",
        "let dt = time[1,n-1] - time[0,n-2]",
        "let isup = -i(vsupply)",
        "let imid = (isup[1,n-1] + isup[0,n-2])/2",
        "let inside = time[0,n-2] ge r2",
        "let idd = mean(imid*dt*inside)/mean(dt*inside)",
        f"echo \"{label}_idd = $&idd\"",
        f"echo \"{label}_vdd = $&vsup\"",
    ]
    return deck_head(title, header, netlist) + IP + COIL + TAIL_APART + control(lines)
