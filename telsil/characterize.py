import json
import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from telsil import measure, model, wrdata
from telsil.cosim import build_vvp
from telsil.ngspice import CoreGate, SimulationError, deck_cpu_minutes, run_deck

ROOT = Path(__file__).resolve().parent.parent

REF_PERIOD = 20e-9
TAP_STEP = 2e-9
DCO_START = 1e-9
DIVIDER_RELEASE = 6e-9
# one accuracy in every deck of the loop and model benches: trap, trtol 3 (XSPICE decks too) and a 15 ps
# step, halved only by make loop-convergence through LOOP_MAX_STEP_PS
MAX_STEP = float(os.environ.get("LOOP_MAX_STEP_PS", "15")) * 1e-12
TRTOL = 3
# the reference source's ramp and impedance put its mid-level crossing about 30 ps after its delay
REF_CROSSING = 30e-12

# the wrapper loads a preset state at 0.1 ns, and the code lines hold their presets until then
PRESET_HOLD = 0.3e-9

# delay line runs measure the cycle that starts at this reference edge, after the gate lines settle
SETTLED_EDGE = 3
# the secant search takes its code without a run of it when it lies this close to its last two codes,
# these no further apart than SECANT_SPAN
SECANT_REACH = 24
SECANT_SPAN = 128

# path runs: two trims either side of the usual answer, cycles from their third reference edge
PATH_TRIMS = (96, 160)
PATH_FIRST_CYCLE = 2
PATH_CYCLES = 4

# the DLL code (coarse, fine) where the controller's walk starts; the line there is short and its
# current high, so its gate lines settle within the first cycle (tap 10 within 0.1 ps from edge 1 on
# at tt and ss) and its run reads the second edge
WALK_START = (0, 128)
WALK_EDGE = 1
WALK_LONGEST = 20e-9

CONTROLS = [("band", 5), ("fine", 7), ("dll_coarse", 4), ("dll_fine", 8), ("mask", 10), ("trim", 8)]
COSIM_OUT = [("fine", 7), ("band", 5), ("dll_coarse", 4), ("dll_fine", 8), ("mask", 10), ("trim", 8)]
COSIM_IN = ["therm0", "therm1", "therm2", "therm3", "therm4", "therm5", "therm6", "therm7",
            "lead", "early", "guard", "rst_n", "ref", "div", "state0", "state1", "state2", "state3", "state4"]
# the controller's enables, which the bench's own sources stand in for
COSIM_UNUSED = ["div_rst", "dco_en", "bias_en"]
IDLE_CODES = {"band": 16, "fine": 64, "dll_coarse": 8, "dll_fine": 128, "mask": 0, "trim": 128}

# ngspice runs of the characterization at once, fewer while the machine's cores are busy
SIMULATIONS_AT_ONCE = 4
SIMULATION_GATE = CoreGate(SIMULATIONS_AT_ONCE)

ERRORS = (SimulationError, measure.MeasureError, RuntimeError, OSError, ValueError, KeyError, IndexError,
          TypeError, ZeroDivisionError)


class CharacterizationError(RuntimeError):
    pass


def note(text):
    print(f"note: {text}", file=sys.stderr, flush=True)


# BENCH SETTING
# Read from signoff's environment when a bench calls in, so that importing the package needs none of it.

def setting(name):
    try:
        return os.environ[name]
    except KeyError:
        raise CharacterizationError(f"the characterization needs {name} from signoff") from None


def run_folder():
    return Path(setting("SIGNOFF_DIR"))


def supply():
    return float(setting("SIGNOFF_VDD"))


def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def kit_cells():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# DECK PIECES

def bits(name, width):
    return " ".join(f"{name}{bit}" for bit in range(width - 1, -1, -1))


KIT_BUFFER_LOCK = threading.Lock()


def kit_buffer():
    """The kit's buffer netlist, written once under a lock, since the first decks start side by side."""
    path = run_folder() / "kit_buf_1.spice"
    with KIT_BUFFER_LOCK:
        if not path.exists():
            text = kit_cells().read_text()
            start = text.index(".subckt sky130_fd_sc_hd__buf_1 ")
            end = text.index(".ends", start) + len(".ends")
            path.write_text("* Copied at run time from the PDK's sky130_fd_sc_hd netlist\n" + text[start:end] + "\n")
    return path


def static_controls(codes):
    """Kit buffers for the code lines named in codes only, since each buffer adds to every time point."""
    lines = ["* STATIC CODES THROUGH KIT BUFFERS"]
    for name, width in CONTROLS:
        if name not in codes:
            continue
        for bit in range(width):
            level = supply() if (codes[name] >> bit) & 1 else 0.0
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
        f".model adc adc_bridge in_low={supply() / 2} in_high={supply() / 2} rise_delay=1p fall_delay=1p",
        f"Alogic [{inputs}] [{outputs}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p',
        f".model dac dac_bridge out_low=0 out_high={supply()} out_undef={supply() / 2} input_load=1f t_rise=40p t_fall=40p",
    ]
    for name, width in COSIM_OUT:
        nets = [f"{name}{bit}" for bit in range(width)]
        lines.append(f"Adac_{name} [{' '.join('d_' + n for n in nets)}] [{' '.join(n + '_dac' for n in nets)}] dac")
        for bit, net in enumerate(nets):
            level = supply() if (codes[name] >> bit) & 1 else 0.0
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


# WHOLE-CORE START
# The bias nodes are held by large capacitors until the ring has started, so the ring's start does not
# kick the bias that the delay line and the DCO share (the chip starts from a settled bias, long
# after bias_en).
BIAS_HOLD = 4e-9
# The divider is released one reference period later than in the block runs, so the ring has run
# through its start before the first reference edge (it runs some MHz off its settled frequency over
# its first 20 ns).
CORE_PREROLL = REF_PERIOD


def bias_hold(prefix=""):
    return [
        "* BENCH START: the bias nodes held by 10 nF from the operating point until the ring has started",
        f"Shold_n {prefix}nbias nbias_hold hold 0 hold_switch", "Chold_n nbias_hold 0 10n",
        f"Shold_p {prefix}pbias pbias_hold hold 0 hold_switch", "Chold_p pbias_hold 0 10n",
        f"Vhold hold 0 PWL(0 1 {BIAS_HOLD:.3e} 1 {BIAS_HOLD + 100e-12:.3e} 0)",
        ".model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12",
    ]


def core_start_sources(references=(), prefix=""):
    """Sources of a run that starts as the whole core does: the bias held and the divider released
    one period late."""
    return sources(references, divider_release=DIVIDER_RELEASE + CORE_PREROLL) + bias_hold(prefix)


def periodic_edges(first, cycles, steps=()):
    """Reference edges every period from first, each (edge, shift) moving the edges from that one on."""
    edges = first + REF_PERIOD * np.arange(cycles)
    for index, shift in steps:
        edges[index:] = first + REF_PERIOD * np.arange(index, cycles) + shift
    return edges


def write_deck(title, body, stop, probes, max_step=MAX_STEP, core=False, osdi=(), run=("run",)):
    lines = [f"telsil bench: {title}"]
    if osdi:
        lines += [".control"] + [f"pre_osdi {path}" for path in osdi] + [".endc"]
    lines += [
        f".include {setting('SIGNOFF_HEADER')}",
        f".include {setting('SIGNOFF_NETLIST')}",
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
        *run,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {title}.dat {' '.join(probes)}",
        "* the deck's own CPU time, since runs side by side share the bench's count",
        "shell python3 -m telsil.cputime",
        ".endc",
        ".end",
    ]
    path = run_folder() / f"{title}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(path, names, priority=0, chain=False):
    """Waveforms of a deck, and its own CPU minutes. A deck on the loop bench's chain, which sets
    the length of the whole sign-off, starts at once."""
    if chain:
        log, _ = run_deck(path, priority=priority)
    else:
        with SIMULATION_GATE:
            log, _ = run_deck(path, priority=priority)
    minutes = deck_cpu_minutes(log, path.name)
    return (*wrdata.load(path.with_suffix(".dat"), names, singlescale=True), minutes)


def edges(t, v, probe, edge="rise", level=None):
    return measure.crossings(t, v[probe], supply() / 2 if level is None else level, edge)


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

def oscillator_deck(title, codes, stop, pulses=None, divider=True, core_start=False):
    """The ring with its own loads, clkbuf into 200 fF and div2, and div10 with the detector as its
    load where the divider is measured."""
    names = ("band", "fine") if pulses is None else ("band", "fine", "trim")
    body = (core_start_sources() if core_start else sources()) + static_controls({name: codes[name] for name in names}) + [
        "Xbias vdd 0 en nbias pbias bias",
        f"Xdco vdd 0 pbias dco_en {bits('band', 5)} {bits('fine', 7)} inj ring dco",
        "Xbuf vdd 0 ring clk_out clkbuf",
        "Xdiv2 vdd 0 ring half half_b div2",
    ]
    if divider:
        body += [f"Xdiv10 vdd 0 half div_rst div {bits('state', 5)} div10",
                 "* the detector as the divider's load, its reference input held low",
                 f"Xpfd vdd 0 ref div {bits('therm', 8)} lead pfd_tdc"]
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
    probes = ["v(ring)", "v(inj)", "v(xdco.a)", "v(xdco.b)"] + (["v(div)"] if divider else [])
    t, v, _ = simulate(write_deck(title, body, stop, probes), probes)
    return t, v


def dco_frequency(band, fine):
    codes = dict(IDLE_CODES, band=band, fine=fine)
    t, v = oscillator_deck(f"dco_b{band}_f{fine}", codes, 20e-9, divider=False)
    return measure.frequency(t, v["v(ring)"], supply() / 2, skip=6)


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
    """The two-cycle run with injection off at the loop's codes, started as the whole core starts:
    first divider edge after reset, which places the transistor run's reference, the a/b crossing
    to divider delay with the detector as load, and the ring's own frequency, from which the
    integrator takes its fractional preset."""
    codes = dict(IDLE_CODES, band=band, fine=fine)
    release = DIVIDER_RELEASE + CORE_PREROLL
    t, v = oscillator_deck("start", codes, release + 2 * REF_PERIOD, core_start=True)
    divider = edges(t, v, "v(div)")
    divider = divider[divider > release]
    crossings = ring_crossings(t, v, "xdco.")
    if divider.size < 2:
        raise SimulationError("the divider gave fewer than two edges after its reset was released")
    delay = float(np.mean([edge - crossings[crossings < edge][-1] for edge in divider]))
    frequency = measure.frequency(t, v["v(ring)"], supply() / 2, skip=6)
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
        t, v = oscillator_deck(f"pull{index}", codes, starts[-1] + 8e-9, pulses=starts, divider=False)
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

def characterize_detector(period=4e-9):
    """The PFD's own zero (the skew at which lead flips) and the TDC's LSB, from one run with
    a divider skew that changes each 4 ns cycle. Signs alternate so no code repeats."""
    fine_skews = np.arange(-16, 17, 4) * 1e-12
    coarse_skews = np.arange(30, 271, 30) * 1e-12
    skews = []
    for skew in fine_skews:
        skews += [skew, -skew - 200e-12]
    for skew in coarse_skews:
        skews += [skew, -skew]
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
    lead = np.interp(samples, t, v["v(lead)"]) > supply() / 2
    codes = sum(np.interp(samples, t, v[f"v(therm{bit})"]) > supply() / 2 for bit in range(8))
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


def path_deck(title, codes, cycles, probes, longest=24e-9):
    """The line from the operating point at static codes, run until tap 10 of the last cycle's edge
    has risen on a line of at most `longest`."""
    references = periodic_edges(2e-9 + REF_CROSSING, cycles + 1)
    line_codes = {name: codes[name] for name in ("dll_coarse", "dll_fine", "mask")}
    body = sources(references, dco_start=1e-6) + static_controls(line_codes) + [
        *injection_path(),
        "* pulse_gen's input",
        "Csel_load sel 0 3f",
    ]
    stop = references[cycles - 1] + longest + 2e-9
    t, v, _ = simulate(write_deck(title, body, stop, probes), probes)
    return t, v


# the secant's second code lies 96 fine codes above its start, about 4 ns longer at ff
SEARCH_LONGEST = 28e-9


def tap_delays(coarse, fine):
    """Tap delays after the reference edge of the settled cycle. A tap whose nearest edge lies more
    than half a reference period from its place is an edge of another cycle, and fails."""
    probes = [f"v(tap{k})" for k in range(11)]
    codes = dict(IDLE_CODES, dll_coarse=coarse, dll_fine=fine)
    t, v = path_deck(f"dll_c{coarse}_f{fine}", codes, SETTLED_EDGE + 1, probes, longest=SEARCH_LONGEST)
    taps = [edges(t, v, probe) for probe in probes]
    first = taps[0][SETTLED_EDGE]
    delays = np.array([tap[np.argmin(np.abs(tap - first - k * TAP_STEP))] - first for k, tap in enumerate(taps)])
    if np.any(np.abs(delays - np.arange(11) * TAP_STEP) > REF_PERIOD / 2):
        raise SimulationError(f"a tap at coarse {coarse}, fine {fine} has no edge of the settled cycle")
    return delays


# one coarse step of the delay line's DAC in fine codes (the fine range is 1.5 coarse steps)
COARSE_IN_FINE = 171


def characterize_delay_line(start=(13, 110)):
    """Secant search on the combined code, taking the line's current as linear in the code,
    so the reciprocal of the delay is too. Near its last two codes the secant is within a
    fraction of a code, so a code it lands that close to is taken without a run of its own."""
    def split(code):
        coarse = int(np.clip(round((code - 128) / COARSE_IN_FINE), 0, 15))
        return coarse, int(np.clip(round(code - coarse * COARSE_IN_FINE), 0, 255))

    def delay(code):
        coarse, fine = split(code)
        return tap_delays(coarse, fine)[10]

    codes = [start[0] * COARSE_IN_FINE + start[1]]
    codes.append(codes[0] + 96)
    delays = run_side_by_side(delay, codes)
    lock = None
    for _ in range(4):
        slope = (1 / delays[-1] - 1 / delays[-2]) / (codes[-1] - codes[-2])
        if slope == 0:
            break
        target = codes[-1] + (1 / REF_PERIOD - 1 / delays[-1]) / slope
        target = float(np.clip(round(target), 0, 15 * COARSE_IN_FINE + 255))
        if split(target) == split(codes[-1]):
            break
        # one coarse step is only near COARSE_IN_FINE fine codes, so a code is taken without a run
        # only when it and the last two share a coarse code
        low, high = min(codes[-2:]), max(codes[-2:])
        same_coarse = len({split(code)[0] for code in (codes[-2], codes[-1], target)}) == 1
        if same_coarse and high - low <= SECANT_SPAN and low - SECANT_REACH <= target <= high + SECANT_REACH:
            lock = target
            break
        codes.append(target)
        delays.append(delay(target))
        if abs(delays[-1] - REF_PERIOD) < 5e-12:
            break
    if lock is None:
        best = int(np.argmin(np.abs(np.array(delays) - REF_PERIOD)))
        lock, reached = codes[best], f"tap 10 at {delays[best] * 1e9:.4f} ns"
    else:
        reached = "by the secant"
    coarse, fine = split(lock)
    fine_step = (delays[1] - delays[0]) / (codes[1] - codes[0])
    note(f"DLL: coarse {coarse}, fine {fine}, {reached} after {len(codes)} runs, "
         f"{fine_step * 1e12:+.2f} ps a fine code")
    return coarse, fine, fine_step


def walk_start_delay():
    """Tap 10 after tap 0, in ps, in the settled cycle at the code where the DLL walk starts."""
    coarse, fine = WALK_START
    codes = dict(IDLE_CODES, dll_coarse=coarse, dll_fine=fine)
    t, v = path_deck(f"dll_c{coarse}_f{fine}_walk", codes, WALK_EDGE + 1, ["v(tap0)", "v(tap10)"],
                     longest=WALK_LONGEST)
    first = edges(t, v, "v(tap0)")[WALK_EDGE]
    later = edges(t, v, "v(tap10)")
    later = later[later > first]
    if later.size == 0:
        raise SimulationError(f"tap 10 has no edge after the settled tap 0 edge at coarse {coarse}, fine {fine}")
    return (later[0] - first) * 1e12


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
    logic = model.controller_parameters(model.PARAMETERS, 3, "chaotic", 128, coarse, fine, 64.0, log=0)
    return dict(logic, SEED=choose_seed(logic, PATH_FIRST_CYCLE, PATH_CYCLES, fewest=1))


def pulse_delays(logic, trims=PATH_TRIMS):
    """Mean pulse centre of every window after the reference edge that launched it, over the
    path run's measured cycles, at each of two trims. One run serves both: the second pulse_gen,
    with its own stopped ring as load, takes an ideal copy of the selector's output and of pbias,
    so the selector and the bias see the first pulse_gen and ring alone, as in the core."""
    first, second = trims
    logic = dict(logic, TRIM=first, LOG=first)
    vvp = build_vvp(run_folder() / "path.vvp", logic, wrapper=model.CONTROLLER)
    references = periodic_edges(2e-9 + REF_CROSSING, PATH_FIRST_CYCLE + PATH_CYCLES + 1)
    body = sources(references, dco_start=1e-6) + cosim_controls(vvp.name, preset_codes(logic)) + [
        *injection_path(),
        f"Xpulse vdd 0 en sel {bits('trim', 8)} inj pulse_gen",
        "* the switch gate load of the stopped ring",
        f"Xdco vdd 0 pbias dco_en {bits('band', 5)} {bits('fine', 7)} inj ring dco",
        "* SECOND TRIM",
        "Esel sel_copy 0 sel 0 1",
        "Epbias pbias_copy 0 pbias 0 1",
        f"Xpulse_second vdd 0 en sel_copy {bits('second', 8)} inj_second pulse_gen",
        f"Xdco_second vdd 0 pbias_copy dco_en {bits('band', 5)} {bits('fine', 7)} inj_second ring_second dco",
        "* detectors at zero offset",
        "Vdiv div 0 0", "Vlead lead 0 0",
        *[f"Vtherm{bit} therm{bit} 0 0" for bit in range(8)],
        *[f"Vstate{bit} state{bit} 0 0" for bit in range(5)],
    ]
    for bit in range(8):
        level = supply() if (second >> bit) & 1 else 0.0
        body += [f"Vsecond{bit}_in second{bit}_in 0 {level}",
                 f"Xsecond{bit}_buf second{bit}_in 0 0 vddl vddl second{bit} sky130_fd_sc_hd__buf_1"]
    probes = ["v(ref)", "v(sel)", "v(inj)", "v(inj_second)", "v(tap0)"]
    stop = references[-2] + REF_PERIOD + 9e-9
    t, v, _ = simulate(write_deck(f"path_t{first}_t{second}", body, stop, probes), probes)
    reference = edges(t, v, "v(ref)")
    taps = edges(t, v, "v(tap0)")
    masks = model.read_controller_log(run_folder() / f"ctrl_{first}.log")["mask"].astype(int)

    results = []
    for trim, probe in ((first, "v(inj)"), (second, "v(inj_second)")):
        centres, widths = pulse_centres(t, v, probe)
        paired, cycles, windows, latency = assign_windows(centres, reference, tap0_delay(taps, reference),
                                                          masks)
        delays = {k: [] for k in range(1, 11)}
        for window, cycle, centre in zip(windows[paired], cycles[paired], centres[paired]):
            if PATH_FIRST_CYCLE <= cycle < PATH_FIRST_CYCLE + PATH_CYCLES:
                delays[window].append(centre - reference[cycle])
        missing = [k for k in delays if not delays[k]]
        if missing:
            raise SimulationError(f"the path run at trim {trim} never fired window {missing}")
        results.append((np.array([np.mean(delays[k]) for k in range(1, 11)]), latency, float(np.mean(widths))))
    return results



# CODE SEED

def phase_counts(parameters, first, cycles, seed):
    """Pulses of each window over the measured cycles of the transistor run for a code seed, from
    the controller wrapper's own log in a run of the logic alone with the detectors at zero."""
    folder = run_folder() / f"seed_{seed}"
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


def choose_seed(parameters, first, cycles, fewest=3, firing_from=None):
    """First code seed under which every window fires at least `fewest` times in the measured
    cycles, and, for the transistor run, some window fires in every lead-in cycle from firing_from
    on, since the offsets there are the injection's step response. The transistor run asks one
    more pulse than its figure needs, since a cycle at either end may fall outside."""
    for seed in range(1, 64):
        counts, lead_in = phase_counts(parameters, first, cycles, seed)
        if counts.min() >= fewest and (firing_from is None or min(lead_in[firing_from:]) > 0):
            note(f"code seed {seed}: pulses a window {' '.join(str(count) for count in counts)} "
                 f"in cycles {first} to {first + cycles - 1}, pulses a lead-in cycle "
                 f"{' '.join(str(count) for count in lead_in)}")
            return seed
    raise SimulationError(f"no seed up to 63 fires every window {fewest} times in {cycles} cycles")


# THE TWO SIDES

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
    paths = pulse_delays(logic, PATH_TRIMS)
    return dict(coarse=coarse, dll_fine=fine, fine_step=fine_step, paths=paths)


# MODEL FIT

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
    model.check_senses(p)
    return p


def walk_fit(p, coarse, fine, start_delay):
    """The DLL's coarse step and shortest delay through the lock code and the walk's start code.
    The fit at the lock code holds near it only, and its straight line can reach a negative
    delay at the start of the walk."""
    start_coarse, start_fine = WALK_START
    if coarse == start_coarse:
        return p
    coarse_step = (model.REFERENCE_PERIOD - start_delay - (fine - start_fine) * p["dll_fine_step"]) \
        / (coarse - start_coarse)
    if coarse_step <= 0:
        raise CharacterizationError(f"delay_line characterization at {corner()}: the line is "
                                    f"{start_delay:.0f} ps at the walk's start code, not shorter than at lock")
    minimum = start_delay - start_coarse * coarse_step - start_fine * p["dll_fine_step"]
    return {**p, "dll_coarse_step": coarse_step, "dll_delay_min": minimum}


# CHECKS

def finite(block, values):
    """Every number in a characterization result, nested or not, must be finite."""
    def numbers(value):
        if isinstance(value, dict):
            for item in value.values():
                yield from numbers(item)
        elif isinstance(value, (list, tuple, np.ndarray)):
            for item in value:
                yield from numbers(item)
        elif value is not None:
            yield value
    for value in numbers(values):
        if isinstance(value, (int, float, np.number)) and not np.isfinite(value):
            raise CharacterizationError(f"{block} characterization at {corner()} gave a value that is not finite")
    return values


def characterized(block, function):
    try:
        return finite(block, function())
    except CharacterizationError:
        raise
    except ERRORS as error:
        raise CharacterizationError(f"{block} characterization at {corner()} failed: {error}") from error


# CHARACTERIZATION

def blocks(walk=False):
    """The blocks on transistors at the bench's corner: the oscillator side, the delay line side
    and the detector side by side, and the delay line at the walk's start code if asked."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
               if name not in os.environ]
    if missing:
        raise CharacterizationError(f"the characterization needs {', '.join(missing)} from signoff")
    with ThreadPoolExecutor(max_workers=4) as pool:
        oscillator = pool.submit(characterized, "dco, div2, div10 and clkbuf", oscillator_side)
        injection = pool.submit(characterized, "bias, delay_line, phase_select and pulse_gen", delay_line_side)
        detector = pool.submit(characterized, "pfd_tdc", characterize_detector)
        if walk:
            start = pool.submit(characterized, "bias and delay_line at the walk's start", walk_start_delay)
        ring, line, (pfd_zero, tdc_lsb) = oscillator.result(), injection.result(), detector.result()
        start_delay = start.result() if walk else None
    return ring, line, pfd_zero, tdc_lsb, start_delay


def characterize(folder):
    """The model fitted to the blocks at this corner, with the DLL's coarse step taken over the
    walk, written to model_parameters.json in folder, and the loop state it starts from."""
    ring, line, pfd_zero, tdc_lsb, start_delay = blocks(walk=True)
    p = characterized("model fit", lambda: fitted_model(ring, line, pfd_zero, tdc_lsb))
    p = walk_fit(p, line["coarse"], line["dll_fine"], start_delay)
    note(f"DLL walk: tap 10 at {start_delay / 1e3:.4f} ns at coarse {WALK_START[0]}, fine {WALK_START[1]}, "
         f"{p['dll_coarse_step']:.1f} ps a coarse step over the walk")
    (Path(folder) / "model_parameters.json").write_text(json.dumps(p, indent=1) + "\n")
    return p, {"coarse": line["coarse"], "dll_fine": line["dll_fine"], "integral": ring["integral"]}
