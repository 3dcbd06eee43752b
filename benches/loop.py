import json
import os
import pickle
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from telsil import measure, model, wrdata
from telsil.cosim import build_vvp
from telsil.ngspice import SimulationError, printed_values, run_deck

ROOT = Path.cwd()
RUN = Path(os.environ["SIGNOFF_DIR"])
HEADER = Path(os.environ["SIGNOFF_HEADER"])
CELLS = Path(os.environ["SIGNOFF_NETLIST"])
VDD = float(os.environ["SIGNOFF_VDD"])
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

CORNER = os.environ.get("SIGNOFF_CORNER", "tt")

REF_PERIOD = 20e-9
OUT_PERIOD = 1e-9
TAP_STEP = 2e-9
DCO_START = 1e-9
DIVIDER_RELEASE = 6e-9
# one accuracy in every deck of the bench: trap, trtol 3 (XSPICE decks too) and a 15 ps step
MAX_STEP = 15e-12
TRTOL = 3
# the reference source's ramp and impedance put its mid-level crossing about 30 ps after its delay
REF_CROSSING = 30e-12

# the wrapper loads a preset state at 0.1 ns, and the code lines hold their presets until then
PRESET_HOLD = 0.3e-9

# delay line runs measure the cycle that starts at this reference edge, after the gate lines settle
SETTLED_EDGE = 3

# path runs: two trims either side of the usual answer, cycles from their third reference edge
PATH_TRIMS = (96, 160)
PATH_FIRST_CYCLE = 2
PATH_CYCLES = 4

# whole-core runs: the bias nodes are held by large capacitors until the ring has started, so the
# ring's start does not kick the bias that the delay line and the DCO share (the bench starts from
# a settled bias, as the chip does long after bias_en)
BIAS_HOLD = 4e-9
# whole-core runs: the divider is released one reference period later than in the oscillator
# side's runs, so the ring has run through its start before the first reference edge (the ring
# runs some MHz off its settled frequency over its first 20 ns)
CORE_PREROLL = REF_PERIOD
# ring run: the ring's frequency over two cycles with injection gated, then two cycles with the
# controller injecting, which time the pulses in the whole core; the loop's gains are off
RING_CYCLES = 2
RING_PULSE_CYCLES = 2
GAINS_OFF = 15

# transistor run: the controller switches injection on at the third reference edge (INJECTION_EDGE),
# once the delay line has run two cycles from the operating point, with its window opened wide and the
# divider placed START_OFFSET late of the PFD's zero, so the lead-in from there is the injection's step
# response; after it two reference steps put the divider 20 ps either side of the PFD's zero
INJECTION_EDGE = 2
INJECTION_WINDOW = 15
START_OFFSET = 100e-12
STEP_CYCLES = 5
LEAD_IN_CYCLES = INJECTION_EDGE + STEP_CYCLES
MEASURE_CYCLES = 10
REF_STEPS = ((LEAD_IN_CYCLES, 20e-12), (LEAD_IN_CYCLES + 5, -20e-12))

# off-mode step: the oscillator side closed by the controller with injection off, the reference
# stepped after three lead-in cycles by about 160 ps, held between three and five TDC LSB
OFF_LEAD_IN = 3
OFF_STEP = 160e-12
OFF_STEP_LSB = (3, 5)

# settling run: behavioural DCO and dividers, fixed count of reference cycles; at ss the PI loop
# at its run-mode gains closes about 24 ps a cycle, so the 400 ps start needs 16 cycles to reach
# the injection window before the last ten are measured
SETTLING_CYCLES = {"ss": 30}
SETTLING_CYCLES_DEFAULT = 25
# the plan's 300, 400 and 200 ps; the first divider edge lands a ps or two short of its aim, so ff
# aims 10 ps above the row's 200 ps floor
START_ERRORS = {"tt": 300e-12, "ss": 400e-12, "ff": 210e-12}

CONTROLS = [("band", 5), ("fine", 7), ("dll_coarse", 4), ("dll_fine", 8), ("mask", 10), ("trim", 8)]
COSIM_OUT = [("fine", 7), ("band", 5), ("dll_coarse", 4), ("dll_fine", 8), ("mask", 10), ("trim", 8)]
COSIM_IN = ["therm0", "therm1", "therm2", "therm3", "therm4", "therm5", "therm6", "therm7",
            "lead", "early", "guard", "rst_n", "ref", "div", "state0", "state1", "state2", "state3", "state4"]
# the controller's enables, which the bench's own sources stand in for
COSIM_UNUSED = ["div_rst", "dco_en", "bias_en"]
IDLE_CODES = {"band": 16, "fine": 64, "dll_coarse": 8, "dll_fine": 128, "mask": 0, "trim": 128}
MODES = {"off": 0, "single": 1, "allphase": 2, "chaotic": 3}

def note(text):
    print(f"note: {text}", file=sys.stderr)


def print_bench_cpu():
    usage = os.times()
    print(f"bench_cpu_min = {(usage.children_user + usage.children_system) / 60:.1f}", flush=True)


# DECK PIECES

def bits(name, width):
    return " ".join(f"{name}{bit}" for bit in range(width - 1, -1, -1))


KIT_BUFFER_LOCK = threading.Lock()


def kit_buffer():
    """The kit's buffer netlist, written once under a lock, since the first decks start side by side."""
    path = RUN / "kit_buf_1.spice"
    with KIT_BUFFER_LOCK:
        if not path.exists():
            text = KIT_CELLS.read_text()
            start = text.index(".subckt sky130_fd_sc_hd__buf_1 ")
            end = text.index(".ends", start) + len(".ends")
            path.write_text("* Copied at run time from the PDK's sky130_fd_sc_hd netlist\n" + text[start:end] + "\n")
    return path


def static_controls(codes):
    lines = ["* STATIC CODES THROUGH KIT BUFFERS"]
    for name, width in CONTROLS:
        for bit in range(width):
            level = VDD if (codes[name] >> bit) & 1 else 0.0
            lines.append(f"V{name}{bit}_in {name}{bit}_in 0 {level}")
            lines.append(f"X{name}{bit}_buf {name}{bit}_in 0 0 vddl vddl {name}{bit} sky130_fd_sc_hd__buf_1")
    return lines


def preset_codes(logic):
    """Codes of a preset start, as the controller drives them once its state is loaded."""
    return {"band": logic["BAND"], "fine": logic["INTEGRAL"] >> 16, "dll_coarse": logic["DLL_COARSE"],
            "dll_fine": logic["DLL_FINE"], "mask": 0, "trim": logic["TRIM"]}


def cosim_controls(vvp, codes):
    """The controller in d_cosim. The bridges hold every output low at the operating point, so
    until the wrapper has loaded its state each code line is held at its preset instead, which
    lets the delay line's gate lines start settled."""
    inputs = " ".join(f"d_{net}" for net in reversed(COSIM_IN))
    outputs = " ".join([f"d_{name}" for name in reversed(COSIM_UNUSED)]
                       + [f"d_{name}{bit}" for name, width in reversed(COSIM_OUT) for bit in range(width - 1, -1, -1)])
    analog_inputs = [net for net in COSIM_IN if net != "rst_n"]
    lines = [
        "* LOGIC IN D_COSIM",
        "* rst_n is unused, the state is preset before the first reference edge",
        "Vrst_n rst_n 0 {vdd}",
        f"Aadc [{' '.join(analog_inputs)} rst_n] [{' '.join('d_' + n for n in analog_inputs)} d_rst_n] adc",
        f".model adc adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=1p fall_delay=1p",
        f"Alogic [{inputs}] [{outputs}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p',
        f".model dac dac_bridge out_low=0 out_high={VDD} out_undef={VDD / 2} input_load=1f t_rise=40p t_fall=40p",
    ]
    for name, width in COSIM_OUT:
        nets = [f"{name}{bit}" for bit in range(width)]
        lines.append(f"Adac_{name} [{' '.join('d_' + n for n in nets)}] [{' '.join(n + '_dac' for n in nets)}] dac")
        for bit, net in enumerate(nets):
            level = VDD if (codes[name] >> bit) & 1 else 0.0
            lines.append(f"B{net}_in {net}_in 0 V = time < {PRESET_HOLD:g} ? {level} : V({net}_dac)")
            lines.append(f"X{net}_buf {net}_in 0 0 vddl vddl {net} sky130_fd_sc_hd__buf_1")
    return lines


def reference_source(edges):
    """Reference edges as a PWL behind the receiver's impedance, each rise followed by a fall
    half a period later."""
    points = ["0 0"]
    for edge in edges:
        start = edge - REF_CROSSING
        points += [f"{start:.6e} 0", f"{start + 60e-12:.6e} {{vdd}}",
                   f"{start + REF_PERIOD / 2:.6e} {{vdd}}", f"{start + REF_PERIOD / 2 + 60e-12:.6e} 0"]
    return ["Vref ref_source 0 PWL(" + " ".join(points) + ")", "* reference receiver's output impedance",
            "Rref ref_source ref 100"]


def sources(reference_edges=(), dco_start=DCO_START, divider_release=DIVIDER_RELEASE):
    reference = reference_source(reference_edges) if len(reference_edges) else ["Vref ref 0 0"]
    return [
        "Vdd vdd 0 {vdd}",
        "* logic supply, kept apart so that power_mw is the analog share",
        "Vddl vddl 0 {vdd}",
        "Ven en 0 {vdd}",
        f"Vdco_en dco_en_source 0 PWL(0 0 {dco_start:.6e} 0 {dco_start + 50e-12:.6e} {{vdd}})",
        "Rdco_en dco_en_source dco_en 200",
        f"Vdiv_rst div_rst_source 0 PWL(0 {{vdd}} {divider_release:.6e} {{vdd}} {divider_release + 50e-12:.6e} 0)",
        "Rdiv_rst div_rst_source div_rst 200",
        *reference,
        "* serializer clock load",
        "Cload clk_out 0 200f",
    ]


def periodic_edges(first, cycles, steps=()):
    """Reference edges every period from first, each (edge, shift) moving the edges from that one on."""
    edges = first + REF_PERIOD * np.arange(cycles)
    for index, shift in steps:
        edges[index:] = first + REF_PERIOD * np.arange(index, cycles) + shift
    return edges


def write_deck(title, body, stop, probes, max_step=MAX_STEP, core=False, osdi=()):
    lines = [f"telsil loop bench: {title}"]
    if osdi:
        lines += [".control"] + [f"pre_osdi {path}" for path in osdi] + [".endc"]
    lines += [
        f".include {HEADER}",
        f".include {CELLS}",
        f".include {kit_buffer()}",
    ]
    if core:
        lines.append(f".include {ROOT / 'circuits/telsil_core.spice'}")
    lines += body
    lines += [
        "* only the probes are kept, since the core has over a thousand nodes",
        f".save {' '.join(probes)}",
        f".options method=trap klu rshunt=1e12 trtol={TRTOL}",
        f".tran 10p {stop:.6e} 0 {max_step:.6e}",
        ".control",
        "set norefvalue",
        "* ngspice lowers trtol to 1 in a deck with XSPICE devices unless told otherwise",
        f"set xtrtol={TRTOL}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {title}.dat {' '.join(probes)}",
        "* the deck's own CPU time, since runs side by side share the bench's count",
        "shell python3 -m telsil.cputime",
        ".endc",
        ".end",
    ]
    path = RUN / f"{title}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(path, names):
    """Waveforms of a deck, and its own CPU minutes."""
    log, _ = run_deck(path)
    minutes = printed_values(log).get("bench_cpu_min")
    if minutes is None:
        raise SimulationError(f"{path.name} printed no CPU time")
    return (*wrdata.load(path.with_suffix(".dat"), names, singlescale=True), minutes)


def edges(t, v, probe, edge="rise", level=None):
    return measure.crossings(t, v[probe], VDD / 2 if level is None else level, edge)


def ring_crossings(t, v, prefix):
    """Times at which node a falls through node b, where the injection switch acts."""
    return measure.crossings(t, v[f"v({prefix}a)"] - v[f"v({prefix}b)"], 0.0, "fall")


def pulse_centres(t, v, probe):
    rises = edges(t, v, probe, "rise")
    falls = edges(t, v, probe, "fall")
    if rises.size == 0:
        return rises, rises
    falls = falls[falls > rises[0]]
    count = min(rises.size, falls.size)
    return (rises[:count] + falls[:count]) / 2, falls[:count] - rises[:count]


def run_side_by_side(evaluate, arguments):
    """One ngspice run an argument, all at once."""
    arguments = list(arguments)
    with ThreadPoolExecutor(max_workers=len(arguments)) as pool:
        return list(pool.map(evaluate, arguments))


# OSCILLATOR AND DIVIDERS

def oscillator_deck(title, codes, stop, pulses=None):
    body = sources() + static_controls(codes) + [
        "Xbias vdd 0 en nbias pbias bias",
        f"Xdco vdd 0 pbias dco_en {bits('band', 5)} {bits('fine', 7)} inj ring dco",
        "Xbuf vdd 0 ring clk_out clkbuf",
        "Xdiv2 vdd 0 ring half half_b div2",
        f"Xdiv10 vdd 0 half div_rst div {bits('state', 5)} div10",
        "* the detector as the divider's load, its reference input held low",
        f"Xpfd vdd 0 ref div {bits('therm', 8)} lead pfd_tdc",
    ]
    if pulses is None:
        body.append("Vinj inj 0 0")
    else:
        body.append(f"Xpulse vdd 0 en sel {bits('trim', 8)} inj pulse_gen")
        points = ["0 0"]
        for start in pulses:
            points += [f"{start:.6e} 0", f"{start + 50e-12:.6e} {{vdd}}",
                       f"{start + 1e-9:.6e} {{vdd}}", f"{start + 1.05e-9:.6e} 0"]
        body += ["* window from the selector's output stage",
                 "Vsel sel_source 0 PWL(" + " ".join(points) + ")", "Rsel sel_source sel 200"]
    probes = ["v(ring)", "v(div)", "v(inj)", "v(xdco.a)", "v(xdco.b)"]
    t, v, _ = simulate(write_deck(title, body, stop, probes), probes)
    return t, v


def dco_frequency(band, fine):
    codes = dict(IDLE_CODES, band=band, fine=fine)
    t, v = oscillator_deck(f"dco_b{band}_f{fine}", codes, 20e-9)
    return measure.frequency(t, v["v(ring)"], VDD / 2, skip=6)


def characterize_oscillator():
    """Band for 1 GHz at fine code 64, taking the period as linear in the band code between the
    two end bands and checking the predicted band and its neighbours, then the fine gain."""
    seen = dict(zip((0, 31), run_side_by_side(lambda code: dco_frequency(code, 64), (0, 31))))
    slope = (1 / seen[31] - 1 / seen[0]) / 31
    guess = int(np.clip(round((1e-9 - 1 / seen[0]) / slope), 1, 30))
    seen.update(zip((guess - 1, guess, guess + 1),
                    run_side_by_side(lambda code: dco_frequency(code, 64), (guess - 1, guess, guess + 1))))
    band = min(seen, key=lambda code: abs(seen[code] - 1.0e9))
    if band not in (guess - 1, guess, guess + 1) or band in (guess - 1, guess + 1) and band in (0, 31):
        raise SimulationError(f"the band search ended at band {band}, away from its prediction {guess}")
    low, high = run_side_by_side(lambda fine: dco_frequency(band, fine), (32, 96))
    gain = (high - low) / 64
    fine = int(round(32 + (1.0e9 - low) / gain))
    if not 8 <= fine <= 119:
        raise SimulationError(f"band {band} needs fine code {fine} for 1 GHz, too near a rail")
    band_gain = (seen[guess + 1] - seen[guess - 1]) / 2
    note(f"DCO: band {band}, fine {fine}, {gain / 1e6:+.3f} MHz a fine LSB, {band_gain / 1e6:+.2f} MHz a band")
    return band, fine, gain, band_gain


def characterize_start(band, fine, gain):
    """The two-cycle run with injection off at the loop's codes: first divider edge after reset,
    the a/b crossing to divider delay with the detector as load, and the ring's own frequency,
    from which the integrator takes its fractional preset."""
    codes = dict(IDLE_CODES, band=band, fine=fine)
    t, v = oscillator_deck("start", codes, DIVIDER_RELEASE + 2 * REF_PERIOD)
    divider = edges(t, v, "v(div)")
    divider = divider[divider > DIVIDER_RELEASE]
    crossings = ring_crossings(t, v, "xdco.")
    if divider.size < 2:
        raise SimulationError("the divider gave fewer than two edges after its reset was released")
    delay = float(np.mean([edge - crossings[crossings < edge][-1] for edge in divider]))
    frequency = measure.frequency(t, v["v(ring)"], VDD / 2, skip=6)
    integral = fine + (1.0e9 - frequency) / gain
    if not 1 <= integral <= 126:
        raise SimulationError(f"the integrator would start at {integral:.2f}, too near a rail")
    note(f"divider: first edge {divider[0] * 1e9:.4f} ns, {delay * 1e12:.1f} ps after an a/b crossing; "
         f"{frequency / 1e6:.2f} MHz at fine {fine}, integrator {integral:.3f}")
    return divider[0], delay, frequency, integral


def characterize_pull(band, fine, trim, frequency, pulses=9, walk=100e-12):
    """Ring phase shift against pulse offset, with pulse_gen driving the switch. Each pulse lands
    `walk` later (or earlier) on the measured ring than the one before, more than the pull can
    take back. The pull hastens a walk on one side of its zero and slows it on the other, so two
    runs walk each way, half a walk apart."""
    codes = dict(IDLE_CODES, band=band, fine=fine, trim=trim)
    walks = [(walk, 0.0), (walk, walk / 2), (-walk, 0.0), (-walk, walk / 2)]

    def run(index):
        step, start = walks[index]
        starts = [15e-9 + start + pulse * (5 / frequency + step) for pulse in range(pulses)]
        t, v = oscillator_deck(f"pull{index}", codes, starts[-1] + 8e-9, pulses=starts)
        centres, _ = pulse_centres(t, v, "v(inj)")
        return measure.pull_points(ring_crossings(t, v, "xdco."), centres)

    points = run_side_by_side(run, range(len(walks)))
    offsets = np.concatenate([offset for offset, _ in points])
    shifts = np.concatenate([shift for _, shift in points])
    curve = measure.pull_curve(offsets, shifts, floor=3e-12)
    gaps = np.diff(np.sort(offsets % (1 / frequency)))
    note(f"pull: zero {curve['zero'] * 1e12:+.1f} ps from the a/b crossing, beta {curve['beta_early']:.2f} "
         f"early and {curve['beta_late']:.2f} late, {curve['stable_zeros']} stable zero(s), "
         f"widest offset gap {np.max(gaps) * 1e12:.0f} ps")
    return curve, offsets, shifts


# DETECTOR

def characterize_detector():
    """The PFD's own zero (the skew at which lead flips) and the TDC's LSB, from one run with
    a divider skew that changes each 6 ns cycle. Signs alternate so no code repeats."""
    fine_skews = np.arange(-16, 17, 4) * 1e-12
    coarse_skews = np.arange(30, 271, 30) * 1e-12
    skews = []
    for skew in fine_skews:
        skews += [skew, -skew - 200e-12]
    for skew in coarse_skews:
        skews += [skew, -skew]
    period = 6e-9
    references = 3e-9 + period * np.arange(len(skews))

    def pwl(times):
        points = ["0 0"]
        for time in times:
            points += [f"{time:.6e} 0", f"{time + 60e-12:.6e} {{vdd}}",
                       f"{time + period / 2:.6e} {{vdd}}", f"{time + period / 2 + 60e-12:.6e} 0"]
        return "PWL(" + " ".join(points) + ")"

    body = [
        "Vdd vdd 0 {vdd}",
        "Vref ref_source 0 " + pwl(references), "Rref ref_source ref 100",
        "Vdiv div_source 0 " + pwl(references + np.array(skews)), "* div10's output stage",
        "Rdiv div_source div 300",
        f"Xpfd vdd 0 ref div {bits('therm', 8)} lead pfd_tdc",
        "* logic register inputs",
        *[f"Ctherm{bit} therm{bit} 0 3f" for bit in range(8)], "Clead lead 0 3f",
    ]
    probes = ["v(lead)"] + [f"v(therm{bit})" for bit in range(8)]
    stop = references[-1] + period
    t, v, _ = simulate(write_deck("detector", body, stop, probes), probes)

    # read where the logic reads, on the falling reference edge
    samples = references + period / 2 + 2 * REF_CROSSING
    lead = np.interp(samples, t, v["v(lead)"]) > VDD / 2
    codes = sum(np.interp(samples, t, v[f"v(therm{bit})"]) > VDD / 2 for bit in range(8))
    skews = np.array(skews)

    ordered = np.argsort(skews)
    near = ordered[np.abs(skews[ordered]) <= 20e-12]
    flips = np.flatnonzero(np.diff(lead[near].astype(int)) != 0)
    if flips.size != 1 or lead[near][-1] != 1:
        raise SimulationError(f"lead does not flip once near zero skew: {lead[near].astype(int)}")
    zero = 0.5 * (skews[near][flips[0]] + skews[near][flips[0] + 1])

    ramp = (np.abs(skews) >= 60e-12) & (codes < 8)
    slope = np.polyfit(np.abs(skews[ramp]), codes[ramp], 1)[0]
    if slope <= 0:
        raise SimulationError("the TDC code does not grow with skew")
    note(f"detector: lead flips at {zero * 1e12:+.1f} ps, TDC LSB {1e12 / slope:.1f} ps")
    return zero, 1 / slope


# DELAY LINE AND INJECTION PATH

def injection_path():
    """Bias, delay line and phase selector, as the core connects them."""
    return [
        "Xbias vdd 0 en nbias pbias bias",
        f"Xdll vdd 0 nbias ref {bits('dll_coarse', 4)} {bits('dll_fine', 8)} "
        + " ".join(f"tap{k}" for k in range(11)) + " " + " ".join(f"mid{k}" for k in range(1, 12)) + " early guard delay_line",
        "Xsel vdd 0 " + " ".join(f"tap{k}" for k in range(1, 11)) + " " + " ".join(f"mid{k}" for k in range(2, 12))
        + f" {bits('mask', 10)} sel phase_select",
    ]


def path_deck(title, codes, cycles, probes):
    references = periodic_edges(2e-9 + REF_CROSSING, cycles + 1)
    body = sources(references, dco_start=1e-6) + static_controls(codes) + [
        *injection_path(),
        "* pulse_gen's input",
        "Csel_load sel 0 3f",
    ]
    # the longest line (24 ns)
    stop = references[cycles - 1] + REF_PERIOD + 6e-9
    t, v, _ = simulate(write_deck(title, body, stop, probes), probes)
    return t, v


def tap_delays(coarse, fine):
    """Tap delays after the reference edge of the settled cycle."""
    probes = [f"v(tap{k})" for k in range(11)]
    codes = dict(IDLE_CODES, dll_coarse=coarse, dll_fine=fine)
    t, v = path_deck(f"dll_c{coarse}_f{fine}", codes, SETTLED_EDGE + 1, probes)
    taps = [edges(t, v, probe) for probe in probes]
    first = taps[0][SETTLED_EDGE]
    return np.array([tap[np.argmin(np.abs(tap - first - k * TAP_STEP))] - first for k, tap in enumerate(taps)])


# one coarse step of the delay line's DAC in fine codes (the fine range is 1.5 coarse steps)
COARSE_IN_FINE = 171


def characterize_delay_line(start=(13, 110)):
    """Secant search on the combined code, taking the line's current as linear in the code,
    so the reciprocal of the delay is too."""
    def split(code):
        coarse = int(np.clip(round((code - 128) / COARSE_IN_FINE), 0, 15))
        return coarse, int(np.clip(round(code - coarse * COARSE_IN_FINE), 0, 255))

    def delay(code):
        coarse, fine = split(code)
        return tap_delays(coarse, fine)[10]

    codes = [start[0] * COARSE_IN_FINE + start[1]]
    codes.append(codes[0] + 96)
    delays = run_side_by_side(delay, codes)
    for _ in range(4):
        slope = (1 / delays[-1] - 1 / delays[-2]) / (codes[-1] - codes[-2])
        if slope == 0:
            break
        target = codes[-1] + (1 / REF_PERIOD - 1 / delays[-1]) / slope
        target = float(np.clip(round(target), 0, 15 * COARSE_IN_FINE + 255))
        if split(target) == split(codes[-1]):
            break
        codes.append(target)
        delays.append(delay(target))
        if abs(delays[-1] - REF_PERIOD) < 5e-12:
            break
    best = int(np.argmin(np.abs(np.array(delays) - REF_PERIOD)))
    coarse, fine = split(codes[best])
    fine_step = (delays[1] - delays[0]) / (codes[1] - codes[0])
    note(f"DLL: coarse {coarse}, fine {fine}, tap 10 at {delays[best] * 1e9:.4f} ns after {len(codes)} runs, "
         f"{fine_step * 1e12:+.2f} ps a fine code")
    return coarse, fine, fine_step


def firing_windows(masks, cycle):
    """Windows that fire in a cycle: 6 to 10 from the mask the controller drove on its own edge
    (retimed at the end of window 5), 1 to 5 from the one before."""
    windows = []
    for window in range(1, 11):
        written = cycle if window > 5 else cycle - 1
        if 0 <= written < masks.size and (masks[written] >> (window - 1)) & 1:
            windows.append(window)
    return windows


def tap0_delay(taps, references):
    count = min(taps.size, references.size)
    return float(np.median(taps[:count] - references[:count]))


def assign_windows(centres, references, tap0_delay, masks):
    """Window and launching cycle of each pulse, from the controller's masks. The select to
    pulse latency is the one that pairs the most pulses with a firing window; a wrong one by a
    window's 2 ns pairs few, since the chaotic masks leave gaps."""
    expected = [(cycle, window, references[cycle] + tap0_delay + window * TAP_STEP)
                for cycle in range(references.size) for window in firing_windows(masks, cycle)]
    if not expected:
        raise SimulationError("no window fired in the run")
    times = np.array([time for _, _, time in expected])
    best = None
    for latency in np.arange(0.0, 4.0e-9, 25e-12):
        distance = np.abs(centres[:, None] - times[None, :] - latency)
        paired = np.sum(distance < 0.5e-9, axis=1) == 1
        if best is None or paired.sum() > best[0]:
            best = (int(paired.sum()), latency)
    latency = best[1]
    index = np.argmin(np.abs(centres[:, None] - times[None, :] - latency), axis=1)
    paired = np.abs(centres - times[index] - latency) < 0.5e-9
    cycles = np.array([expected[k][0] for k in index])
    windows = np.array([expected[k][1] for k in index])
    return paired, cycles, windows, latency


def path_logic(coarse, fine):
    """The controller in run mode, injecting in chaotic mode with its detectors at zero, so the
    path runs fire the loop's own sparse patterns; a train of every window lands about 40 ps
    later than these at tt."""
    p = dict(model.PARAMETERS, fine_sign=1)
    logic = model.controller_parameters(p, 3, "chaotic", 128, coarse, fine, 64.0, log=0)
    return dict(logic, SEED=choose_seed(logic, PATH_FIRST_CYCLE, PATH_CYCLES, fewest=1,
                                        every_lead_in_cycle=False))


def pulse_delays(logic, trim):
    """Mean pulse centre of every window after the reference edge that launched it, over the
    path run's measured cycles."""
    logic = dict(logic, TRIM=trim, LOG=trim)
    vvp = build_vvp(RUN / f"path_t{trim}.vvp", logic, wrapper=model.CONTROLLER)
    references = periodic_edges(2e-9 + REF_CROSSING, PATH_FIRST_CYCLE + PATH_CYCLES + 1)
    body = sources(references, dco_start=1e-6) + cosim_controls(vvp.name, preset_codes(logic)) + [
        *injection_path(),
        f"Xpulse vdd 0 en sel {bits('trim', 8)} inj pulse_gen",
        "* the switch gate load of the stopped ring",
        f"Xdco vdd 0 pbias dco_en {bits('band', 5)} {bits('fine', 7)} inj ring dco",
        "* detectors at zero offset",
        "Vdiv div 0 0", "Vlead lead 0 0",
        *[f"Vtherm{bit} therm{bit} 0 0" for bit in range(8)],
        *[f"Vstate{bit} state{bit} 0 0" for bit in range(5)],
    ]
    probes = ["v(ref)", "v(sel)", "v(inj)", "v(tap0)"]
    stop = references[-2] + REF_PERIOD + 9e-9
    t, v, _ = simulate(write_deck(f"path_t{trim}", body, stop, probes), probes)
    reference = edges(t, v, "v(ref)")
    taps = edges(t, v, "v(tap0)")
    centres, widths = pulse_centres(t, v, "v(inj)")
    masks = model.read_controller_log(RUN / f"ctrl_{trim}.log")["mask"].astype(int)
    paired, cycles, windows, latency = assign_windows(centres, reference, tap0_delay(taps, reference),
                                                      masks)
    delays = {k: [] for k in range(1, 11)}
    for window, cycle, centre in zip(windows[paired], cycles[paired], centres[paired]):
        if PATH_FIRST_CYCLE <= cycle < PATH_FIRST_CYCLE + PATH_CYCLES:
            delays[window].append(centre - reference[cycle])
    missing = [k for k in delays if not delays[k]]
    if missing:
        raise SimulationError(f"the path run at trim {trim} never fired window {missing}")
    return np.array([np.mean(delays[k]) for k in range(1, 11)]), latency, float(np.mean(widths))


def choose_trim(paths, ideal):
    """Trim that puts the mean pulse of the ten windows on its ideal centre, from the path runs
    at the two path trims."""
    (low, latency_low, width), (high, latency_high, _) = paths
    first, last = PATH_TRIMS
    step = float(np.mean(high - low)) / (last - first)
    error_at_low = float(np.mean(measure.wrap(low - ideal, OUT_PERIOD)))
    candidates = [first - (error_at_low + turn * OUT_PERIOD) / step for turn in (-2, -1, 0, 1, 2)]
    candidates = [value for value in candidates if 0 <= value <= 255]
    if not candidates:
        raise SimulationError("no trim code reaches the zero-pull point")
    trim = int(round(min(candidates, key=lambda value: abs(value - 128))))
    latency = latency_low + (trim - first) * (latency_high - latency_low) / (last - first)
    spread = measure.wrap(low - ideal, OUT_PERIOD) - error_at_low
    note(f"trim: {step * 1e12:.2f} ps a code, pulse width {width * 1e12:.0f} ps, chosen code {trim}, "
         f"tap to pulse {latency * 1e9:.3f} ns, window spread {np.ptp(spread) * 1e12:.1f} ps")
    return trim, step, latency


# CLOSED LOOP WITH THE RTL IN D_COSIM

LOOP_PROBES = ["v(ref)", "v(div)", "v(xcore.tap0)", "v(xcore.sel)", "v(xcore.inj)",
               "v(xcore.xdco.a)", "v(xcore.xdco.b)", "i(vdd)"]
SETTLING_PROBES = ["v(ref)", "v(div)", "v(tap0)", "v(sel)", "v(inj)", "v(offset)"]


def core_instance():
    nets = ["vdd", "0", "en", "dco_en", "ref", "div_rst"]
    nets += [bits(name, width) for name, width in CONTROLS]
    nets += ["clk_out div", bits("therm", 8), "lead early guard", bits("state", 5)]
    return "Xcore " + " ".join(nets) + " telsil_core"


def controller_log(number):
    log = model.read_controller_log(RUN / f"ctrl_{number}.log")
    if log["time_ns"].size < 3:
        raise SimulationError(f"ctrl_{number}.log holds {log['time_ns'].size} cycles")
    return log["time_ns"] * 1e-9, log["integral"]


def integrator_steps(offset_edges, log_times, integrals):
    """Integrator change caused by the offset at each reference edge. The edge's code is read on
    its falling edge, registered on the next rising edge and integrated on the one after, and
    each log line holds the integrator after its own edge."""
    steps = []
    for edge in offset_edges:
        index = np.searchsorted(log_times, edge - 1e-9)
        if index + 2 >= integrals.size:
            raise SimulationError("the log ends before the integrator answers the last measured cycle")
        steps.append(integrals[index + 2] - integrals[index + 1])
    return np.array(steps)


def bias_hold():
    return [
        "* BENCH START: the bias nodes held by 10 nF from the operating point until the ring has started",
        "Shold_n xcore.nbias nbias_hold hold 0 hold_switch", "Chold_n nbias_hold 0 10n",
        "Shold_p xcore.pbias pbias_hold hold 0 hold_switch", "Chold_p pbias_hold 0 10n",
        f"Vhold hold 0 PWL(0 1 {BIAS_HOLD:.3e} 1 {BIAS_HOLD + 100e-12:.3e} 0)",
        ".model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12",
    ]


def selector_cleared(prefix):
    """The phase selector's retimed mask starts cleared, as the controller's mask of zero leaves it
    once the line has run; the operating point otherwise leaves its flops in any state, and the
    first windows of the first cycle fired before the controller switched injection on."""
    return ["* BENCH START: the selector's retimed mask bits cleared at the operating point",
            ".ic " + " ".join(f"v({prefix}enable{k})=0" for k in range(1, 11))]


def core_sources(references):
    return (sources(references, divider_release=DIVIDER_RELEASE + CORE_PREROLL) + bias_hold()
            + selector_cleared("xcore.xsel."))


def ring_run(logic, first_divider, pfd_zero, gain, path_delays):
    """The whole core at the settled codes with the loop's gains off. Over the first cycles the
    controller gates injection, and the integrator is corrected by the ring's own frequency there,
    which the bias's other loads and the fine code's dither set apart from the oscillator run's.
    The run also gives the a/b crossing to divider delay with the live PFD as load and the divider
    edges from which the transistor run places its reference. Once the controller injects, each
    pulse's centre after its reference edge less the path run's delay for its window gives how
    much earlier or later the whole core puts its pulses than the path runs."""
    # the reference is placed from the oscillator side's start run, which the preroll can move by up
    # to about 100 ps, so the injection window is opened wide enough to switch injection on
    parameters = dict(logic, START=1, LOG=4, KP_SHIFT=GAINS_OFF, KI_SHIFT=GAINS_OFF, INJECTION_WINDOW=INJECTION_WINDOW)
    vvp = build_vvp(RUN / "ring.vvp", parameters, wrapper=model.CONTROLLER)
    cycles = RING_CYCLES + RING_PULSE_CYCLES
    references = periodic_edges(first_divider + CORE_PREROLL - pfd_zero, cycles + 1)
    body = core_sources(references) + cosim_controls(vvp.name, preset_codes(parameters)) + [core_instance()]
    # the last window of the last cycle ends about 5 ns after the next reference edge
    stop = references[-1] + 6e-9
    t, v, cpu = simulate(write_deck("ring", body, stop, LOOP_PROBES, core=True), LOOP_PROBES)
    crossings = ring_crossings(t, v, "xcore.xdco.")
    log = model.read_controller_log(RUN / "ctrl_4.log")
    reference = edges(t, v, "v(ref)")
    divider = edges(t, v, "v(div)")
    divider = divider[divider > DIVIDER_RELEASE + CORE_PREROLL]
    if reference.size < cycles + 1 or divider.size < RING_CYCLES + 1:
        raise SimulationError("the ring run holds too few reference or divider edges")
    if log["injection"][:RING_CYCLES].any():
        raise SimulationError("the controller injected during the ring run's frequency cycles")
    estimates = []
    for cycle in range(RING_CYCLES):
        inside = crossings[(crossings > reference[cycle] + 1e-9) & (crossings < reference[cycle + 1])]
        frequency = (inside.size - 1) / (inside[-1] - inside[0])
        estimates.append(log["fine"][cycle] + (1.0e9 - frequency) / gain)
    integral = float(np.mean(estimates))
    delay = float(np.median([edge - crossings[crossings < edge][-1] for edge in divider[:RING_CYCLES + 1]]))

    centres, _ = pulse_centres(t, v, "v(xcore.inj)")
    taps = edges(t, v, "v(xcore.tap0)")
    paired, launches, windows, _ = assign_windows(centres, reference, tap0_delay(taps, reference),
                                                  log["mask"].astype(int))
    keep = paired & (launches >= RING_CYCLES) & (launches < cycles)
    if not keep.any():
        raise SimulationError("no pulse of the ring run's injecting cycles paired with a window")
    shifts = centres[keep] - reference[launches[keep]] - path_delays[windows[keep] - 1]
    shift = float(np.mean(measure.wrap(shifts, OUT_PERIOD)))
    note(f"ring run: integrator {integral:.3f} for 1.000 GHz in the whole core (cycles "
         f"{' '.join(f'{value:.2f}' for value in estimates)}), a/b crossing to divider {delay * 1e12:.1f} ps, "
         f"{int(keep.sum())} pulses {shift * 1e12:+.1f} ps from the path runs, {cpu:.2f} CPU minutes")
    return {"integral": integral, "divider_delay": delay, "divider_edges": divider[:RING_CYCLES + 1],
            "path_shift": shift, "pulses": int(keep.sum()), "cpu": cpu}


def transistor_first_divider(core, integral_before, gain):
    """Where the transistor run's first divider edge falls: the ring run's first divider edge moved
    by the integrator's correction, which acts from the ring's start on."""
    later_each_second = -(core["integral"] - integral_before) * gain / 1.0e9
    edge = core["divider_edges"][0]
    return edge + (edge - DCO_START) * later_each_second - CORE_PREROLL


def transistor_run(state, ideal, pfd_zero, sense):
    """Every block on transistors from the locked state with injection on, the reference stepped
    to either side of the PFD's zero after the lead-in."""
    parameters = dict(state["logic"], LOG=1)
    vvp = build_vvp(RUN / "transistor.vvp", parameters, wrapper=model.CONTROLLER)
    # two edges past the measured cycles, where the integrator answers the last of them
    cycles = LEAD_IN_CYCLES + MEASURE_CYCLES + 2
    first = state["first_divider"] + CORE_PREROLL - pfd_zero - START_OFFSET
    references = periodic_edges(first, cycles, REF_STEPS)
    body = core_sources(references) + cosim_controls(vvp.name, preset_codes(parameters)) + [core_instance()]
    stop = references[-1] + 1e-9
    t, v, cpu = simulate(write_deck("transistor", body, stop, LOOP_PROBES, core=True), LOOP_PROBES)

    reference = edges(t, v, "v(ref)")
    divider = edges(t, v, "v(div)")
    offsets = measure.edge_offsets(reference, divider)
    measured = slice(LEAD_IN_CYCLES, LEAD_IN_CYCLES + MEASURE_CYCLES)
    if np.any(np.isnan(offsets[measured])):
        raise SimulationError("a measured reference edge has no divider edge within half a period")

    counts = measure.cycle_counts(ring_crossings(t, v, "xcore.xdco."), reference[LEAD_IN_CYCLES:])
    log_times, integrals = controller_log(1)
    steps = integrator_steps(reference[measured], log_times, integrals)
    corrections, late, early = measure.correction_errors(offsets[measured], steps, pfd_zero, sense=sense)

    centres, widths = pulse_centres(t, v, "v(xcore.inj)")
    taps = edges(t, v, "v(xcore.tap0)")
    masks = model.read_controller_log(RUN / "ctrl_1.log")["mask"].astype(int)
    paired, launches, windows, _ = assign_windows(centres, reference, tap0_delay(taps, reference),
                                                  masks)
    keep = paired & (launches >= LEAD_IN_CYCLES) & (launches < LEAD_IN_CYCLES + MEASURE_CYCLES)
    errors, common, spread, fired = measure.reference_injection_errors(
        centres[keep], windows[keep], reference, ideal)
    launched = paired & (launches < cycles - 1)
    window_centres = np.array([np.mean(centres[launched & (windows == k)] - reference[launches[launched & (windows == k)]])
                               for k in range(1, 11)]) * 1e12

    window = (t >= reference[LEAD_IN_CYCLES]) & (t <= reference[LEAD_IN_CYCLES + MEASURE_CYCLES])
    current = -np.trapezoid(v["i(vdd)"][window], t[window]) / (t[window][-1] - t[window][0])
    return {
        "phase_error_ps": float(np.max(np.abs(offsets[measured]))) * 1e12,
        "phase_offsets_ps": offsets[measured] * 1e12,
        "run_offsets_ps": offsets * 1e12,
        "count_errors": int(np.count_nonzero(counts[:MEASURE_CYCLES] != 20)),
        "correction_errors": corrections,
        "correction_late_cycles": late,
        "correction_early_cycles": early,
        "inj_error_ps": float(np.max(np.abs(errors))) * 1e12,
        "inj_common_ps": common * 1e12,
        "inj_spread_ps": spread * 1e12,
        "inj_fewest_pulses": int(np.min(fired)),
        "window_centres_ps": window_centres,
        "pulse_width_ps": float(np.mean(widths)) * 1e12,
        "power_mw": current * VDD * 1e3,
        "transistor_cycles": cycles,
        "transistor_cpu_min": cpu,
    }


def measured_path_delays(p, window_centres, trim):
    """Model path delays that put each window's pulse at its measured centre (ps) after the reference
    edge that launched it, on a DLL of exactly 20 ns with no tap or pulse delay of its own."""
    return [centre - (model.ADC_DELAY + k * TAP_STEP * 1e12 + trim * p["trim_lsb"] + model.COSIM_DELAY
                             + 0.5 * (p["pulse_width"] + model.INJECTION_RISE))
            for k, centre in enumerate(window_centres, start=1)]


def replayed(p, logic, log, steps, offsets, folder):
    """The model from a run's start state, its controller fed the TDC values that run recorded;
    line n + 1 of the log holds the value read on the fall after reference edge n."""
    values = model.read_controller_log(RUN / log)["tdc"]
    steps = tuple((edge, shift * 1e12) for edge, shift in steps)
    return model.replay_run(p, logic, values[1:], steps, offsets.size, RUN / folder, start_error=float(offsets[0]))


def model_agreement(p, logic, locked, off):
    """The model replays both steps. The off-mode step is compared over its ten measured cycles,
    each trajectory less its mean over the lead-in; the injection's step over the transistor run's
    lead-in, each less its last lead-in cycle, by its largest gap and by its area after the first
    cycle. model_error_pct is the larger of the two largest gaps."""
    injected = dict(p, path_delays=measured_path_delays(p, locked["window_centres_ps"], logic["TRIM"]))
    chaotic, chaotic_cpu = replayed(injected, dict(logic, LOG=5), "ctrl_1.log", REF_STEPS,
                                    locked["run_offsets_ps"], "model_replay")
    injected_from = slice(INJECTION_EDGE, LEAD_IN_CYCLES)
    chaotic_gap, decay = measure.decay_comparison(chaotic[injected_from], locked["run_offsets_ps"][injected_from],
                                                  STEP_CYCLES)

    free = dict(p, fine_ref=off["integral"], divider_delay=off["divider_delay"] * 1e12 - model.ADC_DELAY)
    stepped, off_cpu = replayed(free, dict(off["logic"], LOG=7), "ctrl_6.log", off["steps"], off["offsets_ps"],
                                "model_replay_off")
    off_gap = measure.trajectory_gap(stepped, off["offsets_ps"], OFF_LEAD_IN, MEASURE_CYCLES, off["step_ps"])
    note(f"model replay, injection step: {' '.join(f'{value:.1f}' for value in chaotic[injected_from])} "
         f"against {' '.join(f'{value:.1f}' for value in locked['run_offsets_ps'][injected_from])} ps")
    note(f"model replay, off-mode step: {' '.join(f'{value:.1f}' for value in stepped)} against "
         f"{' '.join(f'{value:.1f}' for value in off['offsets_ps'])} ps")
    return {"model_error_pct": max(chaotic_gap, off_gap), "model_step_off_error_pct": off_gap,
            "model_step_chaotic_error_pct": chaotic_gap, "model_decay_error_pct": decay,
            "model_offsets_ps": chaotic, "model_off_offsets_ps": stepped,
            "model_cpu_min": (chaotic_cpu + off_cpu) / 60}


def off_mode_step(ring, pfd_zero, tdc_lsb, logic):
    """The oscillator side closed by the controller in run mode with injection off, the integrator
    at the start run's value for 1.000 GHz, and the reference stepped after the lead-in. The ring's
    own frequency over the lead-in gives the model's replay its code for 1.000 GHz."""
    parameters = dict(logic, LOG=6)
    vvp = build_vvp(RUN / "off_step.vvp", parameters, wrapper=model.CONTROLLER)
    step = float(np.clip(OFF_STEP, OFF_STEP_LSB[0] * tdc_lsb, OFF_STEP_LSB[1] * tdc_lsb))
    steps = ((OFF_LEAD_IN, step),)
    cycles = OFF_LEAD_IN + MEASURE_CYCLES + 2
    references = periodic_edges(ring["first_divider"] - pfd_zero, cycles, steps)
    body = sources(references) + cosim_controls(vvp.name, preset_codes(parameters)) + [
        "Xbias vdd 0 en nbias pbias bias",
        f"Xdco vdd 0 pbias dco_en {bits('band', 5)} {bits('fine', 7)} inj ring dco",
        "Xbuf vdd 0 ring clk_out clkbuf",
        "Xdiv2 vdd 0 ring half half_b div2",
        f"Xdiv10 vdd 0 half div_rst div {bits('state', 5)} div10",
        f"Xpfd vdd 0 ref div {bits('therm', 8)} lead pfd_tdc",
        "Vinj inj 0 0",
        "* no delay line: its detectors hold the DLL code",
        "Vearly early 0 0", "Vguard guard 0 {vdd}",
    ]
    probes = ["v(ref)", "v(div)", "v(xdco.a)", "v(xdco.b)"]
    stop = references[-1] + 1e-9
    t, v, cpu = simulate(write_deck("off_step", body, stop, probes), probes)
    reference = edges(t, v, "v(ref)")
    divider = edges(t, v, "v(div)")
    if reference.size < cycles:
        raise SimulationError(f"the off-mode step run reached {reference.size} of its {cycles} reference edges")
    offsets = measure.edge_offsets(reference, divider)
    if np.any(np.isnan(offsets[:OFF_LEAD_IN + MEASURE_CYCLES])):
        raise SimulationError("an off-mode step reference edge has no divider edge within half a period")

    # the code for 1.000 GHz in this deck, from the ring over the lead-in, for the model's replay
    crossings = ring_crossings(t, v, "xdco.")
    fine = model.read_controller_log(RUN / "ctrl_6.log")["fine"]
    estimates = []
    for cycle in range(OFF_LEAD_IN):
        inside = crossings[(crossings > reference[cycle] + 1e-9) & (crossings < reference[cycle + 1])]
        frequency = (inside.size - 1) / (inside[-1] - inside[0])
        estimates.append(fine[cycle] + (1.0e9 - frequency) / ring["gain"])
    integral = float(np.mean(estimates))
    note(f"off-mode step of {step * 1e12:.1f} ps: {' '.join(f'{value * 1e12:.1f}' for value in offsets)} ps, "
         f"the ring at 1.000 GHz for code {integral:.3f} over the lead-in, {cpu:.2f} CPU minutes")
    return {"offsets_ps": offsets[:OFF_LEAD_IN + MEASURE_CYCLES] * 1e12, "step_ps": step * 1e12, "steps": steps,
            "logic": parameters, "integral": integral, "divider_delay": ring["divider_delay"], "cpu": cpu}


def pull_pairs(offsets, shifts, period):
    """Pull against offset in ps, binned over one period and repeated either side."""
    wrapped = measure.wrap(offsets, period)
    bins = np.linspace(-period / 2, period / 2, 21)
    centres, values = [], []
    for low, high in zip(bins[:-1], bins[1:]):
        inside = (wrapped >= low) & (wrapped < high)
        if np.any(inside):
            centres.append(float(np.mean(wrapped[inside])))
            values.append(float(np.mean(shifts[inside])))
    centres, values = np.array(centres), np.array(values)
    return [(float(x * 1e12), float(y * 1e12))
            for x, y in zip(np.concatenate([centres - period, centres, centres + period]), np.tile(values, 3))]


def settling_run(state, p, start_error):
    """Behavioural DCO and dividers fitted at the corner, every other block on transistors, from
    the settled state with the divider start_error late of the PFD's zero."""
    parameters = dict(state["logic"], LOG=2)
    vvp = build_vvp(RUN / "settling.vvp", parameters, wrapper=model.CONTROLLER)
    cycles = SETTLING_CYCLES.get(CORNER, SETTLING_CYCLES_DEFAULT)
    references = periodic_edges(4e-9 + REF_CROSSING, cycles)
    pfd_zero = p["tdc_zero"] * 1e-12
    divider_delay = (p["divider_delay"] + model.ADC_DELAY) * 1e-12
    first = references[0] + pfd_zero + start_error
    phase0 = p["zero_phase"] + (divider_delay - first) * p["f0"]
    body = sources(references, dco_start=1e-6) + cosim_controls(vvp.name, preset_codes(parameters)) + [
        *injection_path(),
        f"Xpulse vdd 0 en sel {bits('trim', 8)} inj pulse_gen",
        f"Xpfd vdd 0 ref div {bits('therm', 8)} lead pfd_tdc",
        "* the switch gate load of the stopped transistor ring",
        f"Xdco vdd 0 pbias dco_en {bits('band', 5)} {bits('fine', 7)} inj ring dco",
        "* DCO AND DIVIDERS FITTED AT THE CORNER",
        f"Ndco {bits('band', 5)} {bits('fine', 7)} inj pull div offset excess dco_model",
        "* the excess phase has no DC solution, so the operating point holds it at zero",
        ".ic v(excess)=0",
        *selector_cleared("xsel."),
        f".model dco_model dco_divider f0={p['f0']:.6e} band_ref={p['band_ref']} fine_ref={p['fine_ref']:.5f}",
        f"+ kband={p['kband']:.5e} kdco={p['kdco']:.5e} fine_sign={p['fine_sign']}",
        f"+ zero_phase={p['zero_phase']} pulse_width={p['pulse_width'] * 1e-12:.4e} divider_delay={divider_delay:.4e}",
        f"+ phase0={phase0:.6f} vdd={VDD} code_high={VDD}",
        "* pull table, 1 V stands for 1 ps",
        "Bpull pull 0 V = pwl(V(offset), " + ", ".join(f"{x:.2f}, {y:.3f}" for x, y in p["pull_table"]) + ")",
    ]
    body += [f"Vstate{bit} state{bit} 0 0" for bit in range(5)]
    stop = references[-1] + 1e-9
    osdi = [ROOT / "build/model/dco_divider.osdi"]
    t, v, cpu = simulate(write_deck("settling", body, stop, SETTLING_PROBES, osdi=osdi),
                         SETTLING_PROBES)

    reference = edges(t, v, "v(ref)")
    divider = edges(t, v, "v(div)")
    if reference.size < cycles:
        raise SimulationError(f"the settling run reached {reference.size} of its {cycles} reference edges")
    offsets = measure.edge_offsets(reference, divider)
    if np.any(np.isnan(offsets)):
        raise SimulationError("a settling run reference edge has no divider edge within half a period")
    _, integrals = controller_log(2)
    return {
        "start_error_ps": float(abs(offsets[0] - pfd_zero)) * 1e12,
        "settle_error_ps": float(np.max(np.abs(offsets[-MEASURE_CYCLES:]))) * 1e12,
        "settle_offsets_ps": offsets * 1e12,
        "settle_integrator_move": float(integrals[-1] - integrals[0]),
        "settling_cycles": cycles,
        "settling_cpu_min": cpu,
    }


# START STATE

def phase_counts(parameters, first, cycles, seed):
    """Pulses of each window over the measured cycles of the transistor run for a code seed, from
    the controller wrapper's own log in a run of the logic alone with the detectors at zero."""
    folder = RUN / f"seed_{seed}"
    folder.mkdir(exist_ok=True)
    tb = folder / "seed_tb.sv"
    settings = dict(parameters, SEED=seed, LOG=3)
    tb.write_text(
        "`timescale 1ns/1ps\n"
        "module seed_tb;\n"
        "  reg [18:0] din = 19'h00800;\n"
        "  wire [12:0] high;\n  wire [31:0] low;\n"
        f"  {model.CONTROLLER} #(" + ", ".join(f".{name}({value})" for name, value in settings.items())
        + ") dut (.din(din), .dout_high(high), .dout_low(low));\n"
        f"  initial begin\n    #2;\n    repeat ({first + cycles + 2}) begin\n"
        "      din[12] = 1'b1; #10;\n      din[12] = 1'b0; #10;\n    end\n    $finish;\n  end\nendmodule\n")
    vvp = build_vvp(folder / "seed.vvp", {}, extra=[tb], top="seed_tb", wrapper=model.CONTROLLER)
    subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, check=True, capture_output=True)
    masks = model.read_controller_log(folder / "ctrl_3.log")["mask"].astype(int)
    counts = np.zeros(10, dtype=int)
    for cycle in range(first, first + cycles):
        for window in firing_windows(masks, cycle):
            counts[window - 1] += 1
    lead_in = [len(firing_windows(masks, cycle)) for cycle in range(first)]
    return counts, lead_in


def choose_seed(parameters, first=LEAD_IN_CYCLES, cycles=MEASURE_CYCLES, fewest=3, every_lead_in_cycle=True):
    """First code seed under which every window fires at least `fewest` times in the measured
    cycles, and, for the transistor run, some window fires in every lead-in cycle from the one where
    injection comes on, since their offsets are the injection's step response. The transistor run asks one more pulse than its figure
    needs, since a cycle at either end may fall outside."""
    for seed in range(1, 64):
        counts, lead_in = phase_counts(parameters, first, cycles, seed)
        if counts.min() >= fewest and (min(lead_in[INJECTION_EDGE:]) > 0 or not every_lead_in_cycle):
            note(f"code seed {seed}: pulses a window {' '.join(str(count) for count in counts)} "
                 f"in cycles {first} to {first + cycles - 1}, pulses a lead-in cycle "
                 f"{' '.join(str(count) for count in lead_in)}")
            return seed
    raise SimulationError(f"no seed up to 63 fires every window {fewest} times in {cycles} cycles")


def oscillator_side():
    band, fine, gain, band_gain = characterize_oscillator()
    first_divider, divider_delay, frequency, integral = characterize_start(band, fine, gain)
    curve, offsets, shifts = characterize_pull(band, fine, 128, frequency)
    return dict(band=band, fine=fine, gain=gain, band_gain=band_gain, first_divider=first_divider,
                divider_delay=divider_delay, frequency=frequency, integral=integral, curve=curve,
                pull_offsets=offsets, pull_shifts=shifts)


def delay_line_side():
    coarse, fine, fine_step = characterize_delay_line()
    logic = path_logic(coarse, fine)
    paths = run_side_by_side(lambda trim: pulse_delays(logic, trim), PATH_TRIMS)
    return dict(coarse=coarse, dll_fine=fine, fine_step=fine_step, paths=paths)


def fitted_model(ring, line, pfd_zero, tdc_lsb):
    """Model parameters at the corner, in ps. The ring's phase is counted from the a/b crossing,
    so the model's output edge stands for it, and the DLL and path delays are folded so that
    each window's pulse lands where the path run put it."""
    (low, _, width), (high, _, _) = line["paths"]
    trim_lsb = float(np.mean(high - low)) / (PATH_TRIMS[1] - PATH_TRIMS[0]) * 1e12
    width = width * 1e12
    stage = TAP_STEP * 1e12
    fine_step = line["fine_step"] * 1e12
    p = dict(model.PARAMETERS)
    p.update({
        "f0": 1.0e9, "band_ref": ring["band"], "fine_ref": ring["integral"],
        "kband": ring["band_gain"], "kdco": abs(ring["gain"]), "fine_sign": int(np.sign(ring["gain"])),
        "zero_phase": 0.0, "pull_table": pull_pairs(ring["pull_offsets"], ring["pull_shifts"], 1 / ring["frequency"]),
        "divider_delay": ring["divider_delay"] * 1e12 - model.ADC_DELAY,
        "tdc_lsb": tdc_lsb * 1e12, "tdc_zero": pfd_zero * 1e12,
        "dll_fine_step": fine_step, "dll_coarse_step": COARSE_IN_FINE * fine_step,
        "dll_delay_min": model.REFERENCE_PERIOD - line["coarse"] * COARSE_IN_FINE * fine_step
        - line["dll_fine"] * fine_step,
        "tap0_delay": 0.0, "tap_errors": [0.0] * 10, "pulse_delay": 0.0,
        "trim_lsb": trim_lsb, "pulse_width": width,
    })
    p["path_delays"] = [
        low[k - 1] * 1e12 - (model.ADC_DELAY + k * stage + PATH_TRIMS[0] * trim_lsb + model.COSIM_DELAY
                             + 0.5 * (width + model.INJECTION_RISE))
        for k in range(1, 11)]
    if min(p["path_delays"]) < 0:
        raise SimulationError("a fitted path delay is negative")
    return p


def main():
    # CHARACTERIZATION
    with ThreadPoolExecutor(max_workers=3) as pool:
        oscillator = pool.submit(oscillator_side)
        injection_path = pool.submit(delay_line_side)
        detector = pool.submit(characterize_detector)
        ring, line, (pfd_zero, tdc_lsb) = oscillator.result(), injection_path.result(), detector.result()
    with open(RUN / "characterization.pkl", "wb") as handle:
        pickle.dump((ring, line, pfd_zero, tdc_lsb), handle)
    curve = ring["curve"]

    # RING RUN: the whole core at the codes of the model fitted so far and the path runs' trim
    first_fit = fitted_model(ring, line, pfd_zero, tdc_lsb)
    first_trim, _, _ = choose_trim(line["paths"], pfd_zero - ring["divider_delay"] + curve["zero"])
    ring_logic = model.controller_parameters(first_fit, 1, "chaotic", first_trim, line["coarse"], line["dll_fine"],
                                             ring["integral"])
    (low, latency_low, width), (high, latency_high, _) = line["paths"]
    at_trim = low + (high - low) * (first_trim - PATH_TRIMS[0]) / (PATH_TRIMS[1] - PATH_TRIMS[0])
    off_logic = dict(ring_logic, MODE=MODES["off"])
    with ThreadPoolExecutor(max_workers=2) as pool:
        off_step = pool.submit(off_mode_step, ring, pfd_zero, tdc_lsb, off_logic)
        core = ring_run(ring_logic, ring["first_divider"], pfd_zero, ring["gain"], at_trim)
        off = off_step.result()
    first_divider = transistor_first_divider(core, ring["integral"], ring["gain"])
    oscillator = dict(ring)
    ring = dict(ring, integral=core["integral"], divider_delay=core["divider_delay"])
    # the path runs' pulses moved by the whole core's common shift
    line = dict(line, paths=[(low + core["path_shift"], latency_low, width),
                             (high + core["path_shift"], latency_high, width)])

    # a ring whose divider edge sits at the PFD's zero has its zero-pull points here after each
    # reference edge, modulo the ring period
    ideal = pfd_zero - ring["divider_delay"] + curve["zero"]
    characterized_trim, step, _ = choose_trim(line["paths"], ideal)

    # CALIBRATION IN THE MODEL, fitted with the whole core's integrator and divider delay
    p = fitted_model(ring, line, pfd_zero, tdc_lsb)
    (RUN / "model_parameters.json").write_text(json.dumps(p, indent=1) + "\n")
    trim, calibration_cycles, calibration_cpu = model.calibrate(
        p, line["coarse"], line["dll_fine"], ring["integral"], RUN / "model_calibration")
    note(f"model calibration: trim {trim} after {calibration_cycles} cycles and {calibration_cpu / 60:.2f} CPU minutes, "
         f"{characterized_trim} from the path runs")

    # both runs switch injection on from the TDC, the transistor run with its window opened to take
    # the injection's step
    logic = model.controller_parameters(p, 1, "chaotic", trim, line["coarse"], line["dll_fine"], ring["integral"])
    injecting = dict(logic, INJECTION_WINDOW=INJECTION_WINDOW)
    injecting["SEED"] = logic["SEED"] = choose_seed(injecting)
    state = {"logic": logic, "first_divider": first_divider}
    sense = 1 if ring["gain"] > 0 else -1
    start_error = START_ERRORS.get(CORNER, 300e-12)

    def transistor_then_model():
        result = transistor_run(dict(state, logic=injecting), ideal, pfd_zero, sense)
        return dict(result, **model_agreement(p, injecting, result, off))

    # TWO RUNS SIDE BY SIDE
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, state, p, start_error)
        transistor = pool.submit(transistor_then_model)
        settled, locked = settling.result(), transistor.result()

    print(f"dco_band = {ring['band']}")
    print(f"dco_integrator = {oscillator['integral']:.4f}")
    print(f"transistor_integrator = {core['integral']:.2f}")
    print(f"ring_cpu_min = {core['cpu']:.2f}")
    print(f"ring_trim = {first_trim}")
    print(f"ring_integrator_correction = {core['integral'] - oscillator['integral']:.3f}")
    print(f"ring_divider_correction_ps = {(core['divider_delay'] - oscillator['divider_delay']) * 1e12:.2f}")
    print(f"off_step_ps = {off['step_ps']:.1f}")
    print(f"off_step_integrator = {off['integral']:.3f}")
    print(f"off_step_cpu_min = {off['cpu']:.2f}")
    print(f"core_path_shift_ps = {core['path_shift'] * 1e12:.2f}")
    print(f"core_path_pulses = {core['pulses']}")
    print(f"kdco_mhz = {ring['gain'] / 1e6:.4f}")
    print(f"dll_coarse = {line['coarse']}")
    print(f"dll_fine = {line['dll_fine']}")
    print(f"trim = {trim}")
    print(f"trim_characterized = {characterized_trim}")
    print(f"trim_lsb_ps = {step * 1e12:.2f}")
    print(f"calibration_cycles = {calibration_cycles}")
    print(f"pfd_zero_ps = {pfd_zero * 1e12:.2f}")
    print(f"tdc_lsb_ps = {tdc_lsb * 1e12:.2f}")
    print(f"divider_delay_ps = {ring['divider_delay'] * 1e12:.2f}")
    print(f"divider_delay_oscillator_ps = {oscillator['divider_delay'] * 1e12:.2f}")
    print(f"pull_zero_ps = {curve['zero'] * 1e12:.2f}")
    print(f"pull_beta_early = {curve['beta_early']:.3f}")
    print(f"pull_beta_late = {curve['beta_late']:.3f}")
    print(f"pull_stable_zeros = {curve['stable_zeros']}")
    print(f"code_seed = {logic['SEED']}")
    for name, value in {**settled, **locked}.items():
        if isinstance(value, np.ndarray):
            note(f"{name}: {' '.join(f'{item:.1f}' for item in value)}")
        elif value is None:
            note(f"{name} has no figure, since a sign of offset has no counted cycle")
        elif isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.2f}")
    print_bench_cpu()


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, RuntimeError, OSError) as error:
        print_bench_cpu()
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
