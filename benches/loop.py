import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from telsil import measure, wrdata
from telsil.cosim import build_vvp
from telsil.ngspice import SimulationError, run_deck

ROOT = Path.cwd()
RUN = Path(os.environ["SIGNOFF_DIR"])
HEADER = Path(os.environ["SIGNOFF_HEADER"])
CELLS = Path(os.environ["SIGNOFF_NETLIST"])
VDD = float(os.environ["SIGNOFF_VDD"])
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

REF_PERIOD = 20e-9
OUT_PERIOD = 1e-9
TAP_STEP = 2e-9
START_ERROR = 250e-12
SETTLE_CYCLES = 7
MEASURE_CYCLES = 10
DCO_START = 1e-9
DIVIDER_RELEASE = 6e-9
MAX_STEP = 30e-12

CONTROLS = [("band", 5), ("fine", 7), ("dll_coarse", 4), ("dll_fine", 8), ("mask", 10), ("trim", 8)]
COSIM_OUT = [("fine", 7), ("band", 5), ("dll_coarse", 4), ("dll_fine", 8), ("mask", 10), ("trim", 8)]
COSIM_IN = ["therm0", "therm1", "therm2", "therm3", "therm4", "therm5", "therm6", "therm7",
            "lead", "early", "guard", "rst_n", "ref"]
IDLE_CODES = {"band": 16, "fine": 64, "dll_coarse": 8, "dll_fine": 128, "mask": 0, "trim": 128}
MODES = {"off": 0, "single": 1, "allphase": 2, "chaotic": 3}

cpu_seconds = 0.0


def note(text):
    print(f"note: {text}", file=sys.stderr)


def print_bench_cpu():
    usage = os.times()
    print(f"bench_cpu_min = {(usage.children_user + usage.children_system) / 60:.1f}", flush=True)


# DECK PIECES

def bits(name, width):
    return " ".join(f"{name}{bit}" for bit in range(width - 1, -1, -1))


def kit_buffer():
    text = KIT_CELLS.read_text()
    start = text.index(".subckt sky130_fd_sc_hd__buf_1 ")
    end = text.index(".ends", start) + len(".ends")
    path = RUN / "kit_buf_1.spice"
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


def cosim_controls(vvp):
    inputs = " ".join(f"d_{net}" for net in reversed(COSIM_IN))
    outputs = " ".join(f"d_{name}{bit}" for name, width in reversed(COSIM_OUT) for bit in range(width - 1, -1, -1))
    analog_inputs = [net for net in COSIM_IN if net != "rst_n"]
    lines = [
        "* LOGIC IN D_COSIM",
        "* rst_n is unused, the presets load before the first reference edge",
        "Vrst_n rst_n 0 {vdd}",
        f"Aadc [{' '.join(analog_inputs)} rst_n] [{' '.join('d_' + n for n in analog_inputs)} d_rst_n] adc",
        ".model adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p",
        f"Alogic [{inputs}] [{outputs}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p',
        f".model dac dac_bridge out_low=0 out_high={VDD} out_undef={VDD / 2} input_load=1f t_rise=40p t_fall=40p",
    ]
    for name, width in COSIM_OUT:
        nets = [f"{name}{bit}" for bit in range(width)]
        lines.append(f"Adac_{name} [{' '.join('d_' + n for n in nets)}] [{' '.join(n + '_in' for n in nets)}] dac")
        lines += [f"X{net}_buf {net}_in 0 0 vddl vddl {net} sky130_fd_sc_hd__buf_1" for net in nets]
    return lines


def sources(ref_delay=None, dco_start=DCO_START, divider_release=DIVIDER_RELEASE):
    if ref_delay is None:
        reference = "Vref ref_source 0 0"
    else:
        high = REF_PERIOD / 2 - 60e-12
        reference = f"Vref ref_source 0 PULSE(0 {{vdd}} {ref_delay:.6e} 60p 60p {high:.6e} {REF_PERIOD:.6e})"
    return [
        "Vdd vdd 0 {vdd}",
        "* logic supply, kept apart so that power_mw is the analog share",
        "Vddl vddl 0 {vdd}",
        "Ven en 0 {vdd}",
        f"Vdco_en dco_en_source 0 PWL(0 0 {dco_start:.6e} 0 {dco_start + 50e-12:.6e} {{vdd}})",
        "Rdco_en dco_en_source dco_en 200",
        f"Vdiv_rst div_rst_source 0 PWL(0 {{vdd}} {divider_release:.6e} {{vdd}} {divider_release + 50e-12:.6e} 0)",
        "Rdiv_rst div_rst_source div_rst 200",
        reference,
        "* reference receiver's output impedance",
        "Rref ref_source ref 100",
        "* serializer clock load",
        "Cload clk_out 0 200f",
    ]


def write_deck(title, body, stop, probes, max_step=MAX_STEP, core=False):
    lines = [
        f"telsil loop bench: {title}",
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
        ".options method=trap klu rshunt=1e12",
        f".tran 10p {stop:.6e} 0 {max_step:.6e}",
        ".control",
        "set norefvalue",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {title}.dat {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    path = RUN / f"{title}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(path, names):
    global cpu_seconds
    _, cpu = run_deck(path)
    cpu_seconds += cpu
    return wrdata.load(path.with_suffix(".dat"), names, singlescale=True)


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


def undisturbed_crossing(crossings, when, guard=0.4e-9):
    """The crossing the free ring would make nearest `when`, from the two before `when - guard`."""
    before = crossings[crossings < when - guard]
    if before.size < 2:
        return np.nan
    period = before[-1] - before[-2]
    return before[-1] + np.round((when - before[-1]) / period) * period


# OSCILLATOR AND DIVIDERS

def oscillator_deck(title, codes, stop, pulses=None):
    body = sources() + static_controls(codes) + [
        "Xbias vdd 0 en nbias pbias bias",
        f"Xdco vdd 0 pbias dco_en {bits('band', 5)} {bits('fine', 7)} inj ring dco",
        "Xbuf vdd 0 ring clk_out clkbuf",
        "Xdiv2 vdd 0 ring half half_b div2",
        f"Xdiv10 vdd 0 half div_rst div {bits('state', 5)} div10",
        "* the detector's div input",
        "Cdiv_load div 0 6f",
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
    return simulate(write_deck(title, body, stop, probes), probes)


def dco_frequency(band, fine):
    codes = dict(IDLE_CODES, band=band, fine=fine)
    t, v = oscillator_deck(f"dco_b{band}_f{fine}", codes, 30e-9)
    return measure.frequency(t, v["v(ring)"], VDD / 2, skip=6)


def run_side_by_side(evaluate, arguments):
    """One ngspice run an argument, all at once."""
    arguments = list(arguments)
    with ThreadPoolExecutor(max_workers=len(arguments)) as pool:
        return list(pool.map(evaluate, arguments))


def search_code(evaluate, low, high, target, probes=3):
    """Search of a monotonic code for the value nearest the target. Each round runs `probes`
    codes inside the bracket side by side, the first round the two ends with them."""
    seen = {}

    def interior(low, high):
        return sorted({low + (high - low) * k // (probes + 1) for k in range(1, probes + 1)} - {low, high})

    def visit(codes):
        fresh = [code for code in codes if code not in seen]
        if fresh:
            seen.update(zip(fresh, run_side_by_side(evaluate, fresh)))

    inner = interior(low, high)
    visit([low, high] + inner)
    rising = seen[high] > seen[low]
    while inner:
        codes = [low] + inner + [high]
        below = [index for index, code in enumerate(codes[:-1]) if (seen[code] < target) == rising]
        index = below[-1] if below else 0
        low, high = codes[index], codes[index + 1]
        inner = interior(low, high)
        visit(inner)
    best = min(seen, key=lambda code: abs(seen[code] - target))
    return best, seen


def characterize_oscillator():
    band, _ = search_code(lambda code: dco_frequency(code, 64), 0, 31, 1.0e9)
    low, high = run_side_by_side(lambda fine: dco_frequency(band, fine), (32, 96))
    gain = (high - low) / 64
    fine = int(round(32 + (1.0e9 - low) / gain))
    if not 8 <= fine <= 119:
        raise SimulationError(f"band {band} needs fine code {fine} for 1 GHz, too near a rail")
    note(f"DCO: band {band}, fine {fine}, {gain / 1e6:+.3f} MHz a fine LSB")
    return band, fine, gain, low + (fine - 32) * gain


def characterize_start(band, fine, gain):
    """First divider edge after reset and the ring-crossing to divider delay, at the loop's codes.
    The same run trims the fine code by its own frequency, since the two-point estimate bends."""
    codes = dict(IDLE_CODES, band=band, fine=fine)
    t, v = oscillator_deck("start", codes, DIVIDER_RELEASE + 40e-9)
    divider = edges(t, v, "v(div)")
    divider = divider[divider > DIVIDER_RELEASE]
    crossings = ring_crossings(t, v, "xdco.")
    if divider.size < 2:
        raise SimulationError("the divider gave fewer than two edges after its reset was released")
    delays = [edge - crossings[crossings < edge][-1] for edge in divider]
    delay = float(np.mean(delays))
    frequency = measure.frequency(t, v["v(ring)"], VDD / 2, skip=6)
    corrected = int(round(fine + (1.0e9 - frequency) / gain))
    note(f"divider: first edge {divider[0] * 1e9:.4f} ns, {delay * 1e12:.1f} ps after an a/b crossing; "
         f"{frequency / 1e6:.2f} MHz at fine {fine}, preset {corrected}")
    return divider[0], delay, corrected


def characterize_pull(band, fine, trim, frequency, pulses=32, walk=35e-12):
    """Ring phase shift against pulse offset, with pulse_gen driving the switch. Each pulse lands
    `walk` later on the free ring than the one before, faster than the pull can follow."""
    codes = dict(IDLE_CODES, band=band, fine=fine, trim=trim)
    spacing = 5 / frequency + walk
    starts = [15e-9 + index * spacing for index in range(pulses)]
    t, v = oscillator_deck("pull", codes, starts[-1] + 8e-9, pulses=starts)
    crossings = ring_crossings(t, v, "xdco.")
    centres, _ = pulse_centres(t, v, "v(inj)")
    offsets, shifts = measure.pull_points(crossings, centres)
    curve = measure.pull_curve(offsets, shifts, floor=3e-12)
    note(f"pull: zero {curve['zero'] * 1e12:+.1f} ps from the a/b crossing, beta {curve['beta_early']:.2f} "
         f"early and {curve['beta_late']:.2f} late, {curve['stable_zeros']} stable zero(s)")
    return curve


# DELAY LINE AND INJECTION PATH

def path_deck(title, codes, cycles, probes, pulses=False):
    body = sources(ref_delay=2e-9, dco_start=1.0) + static_controls(codes) + [
        "Xbias vdd 0 en nbias pbias bias",
        f"Xdll vdd 0 nbias ref {bits('dll_coarse', 4)} {bits('dll_fine', 8)} "
        + " ".join(f"tap{k}" for k in range(11)) + " " + " ".join(f"mid{k}" for k in range(1, 12)) + " early guard delay_line",
        "Xsel vdd 0 " + " ".join(f"tap{k}" for k in range(1, 11)) + " " + " ".join(f"mid{k}" for k in range(2, 12))
        + f" {bits('mask', 10)} sel phase_select",
    ]
    if pulses:
        body += [
            f"Xpulse vdd 0 en sel {bits('trim', 8)} inj pulse_gen",
            "* the switch gate load of the stopped ring",
            f"Xdco vdd 0 pbias dco_en {bits('band', 5)} {bits('fine', 7)} inj ring dco",
        ]
    else:
        body.append("* pulse_gen's input")
        body.append("Csel_load sel 0 3f")
    stop = 2e-9 + cycles * REF_PERIOD + (8e-9 if pulses else 6e-9)
    return simulate(write_deck(title, body, stop, probes, max_step=50e-12), probes)


def tap_delays(coarse, fine):
    probes = [f"v(tap{k})" for k in range(11)]
    codes = dict(IDLE_CODES, dll_coarse=coarse, dll_fine=fine)
    t, v = path_deck(f"dll_c{coarse}_f{fine}", codes, 2, probes)
    taps = [edges(t, v, probe) for probe in probes]
    first = taps[0][1]
    return np.array([tap[np.argmin(np.abs(tap - first - k * TAP_STEP))] - first for k, tap in enumerate(taps)])


# one coarse step of the delay line's DAC in fine codes (the fine range is 1.5 coarse steps)
COARSE_IN_FINE = 171


def characterize_delay_line(start=(11, 128)):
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
    delays = [delay(codes[0]), delay(codes[1])]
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
    grows = delays[1] > delays[0]
    note(f"DLL: coarse {coarse}, fine {fine}, tap 10 at {delays[best] * 1e9:.4f} ns after {len(codes)} runs")
    return coarse, fine, grows


def window_of(select, taps):
    """Window k opens at tap k, so tap 0 of the same cycle lies k x 2 ns before the select edge;
    window 10 opens with the next cycle's tap 0."""
    earlier = taps[taps <= select]
    if earlier.size == 0:
        return None
    return (int(np.floor((select - earlier[-1]) / TAP_STEP + 0.5)) - 1) % 10 + 1


def pulse_delays(coarse, fine, trim):
    """Pulse centre of windows 1, 4 and 7 after the reference edge of their cycle, and the select
    to pulse delay. The windows fire 6 ns apart, so each pulse follows its own select edge."""
    codes = dict(IDLE_CODES, dll_coarse=coarse, dll_fine=fine, trim=trim, mask=0x49)
    probes = ["v(ref)", "v(sel)", "v(inj)", "v(tap0)"]
    t, v = path_deck(f"path_t{trim}", codes, 2, probes, pulses=True)
    reference = edges(t, v, "v(ref)")
    selects = edges(t, v, "v(sel)")
    taps = edges(t, v, "v(tap0)")
    centres, widths = pulse_centres(t, v, "v(inj)")

    # the first cycle after the operating point runs short, so only the second is used
    delays, latencies = {}, []
    for centre in centres:
        before = selects[selects < centre]
        if before.size == 0 or before[-1] < taps[1]:
            continue
        window = window_of(before[-1], taps)
        delays.setdefault(window, centre - reference[1])
        latencies.append(centre - before[-1])
    if sorted(delays) != [1, 4, 7]:
        raise SimulationError(f"the path run fired windows {sorted(delays)}, not 1, 4 and 7")
    return np.array([delays[window] for window in (1, 4, 7)]), float(np.mean(latencies)), float(np.mean(widths))


def circular_mean(values, period=OUT_PERIOD):
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(values) / period)))
    return float(angle / (2 * np.pi) * period)


def choose_trim(paths, zero, divider_delay):
    """Trim that puts the mean pulse on the zero-pull point of a ring aligned to the reference,
    from the path runs at trims 64 and 192. A divider edge aligned with the reference follows an
    a/b crossing by divider_delay."""
    (low, latency_low, width), (high, latency_high, _) = paths
    step = float(np.mean(high - low)) / 128
    error_at_low = circular_mean(low - (zero - divider_delay))
    candidates = [64 - (error_at_low + turn * OUT_PERIOD) / step for turn in (-2, -1, 0, 1, 2)]
    candidates = [value for value in candidates if 0 <= value <= 255]
    if not candidates:
        raise SimulationError("no trim code reaches the zero-pull point")
    trim = int(round(min(candidates, key=lambda value: abs(value - 128))))
    latency = latency_low + (trim - 64) * (latency_high - latency_low) / 128
    note(f"trim: {step * 1e12:.2f} ps a code, pulse width {width * 1e12:.0f} ps, chosen code {trim}, "
         f"select to pulse {latency * 1e9:.3f} ns")
    return trim, step, latency


# CLOSED LOOP ON TRANSISTORS WITH THE RTL IN D_COSIM

LOOP_PROBES = ["v(ref)", "v(div)", "v(xcore.tap0)", "v(xcore.sel)", "v(xcore.inj)",
               "v(xcore.xdco.a)", "v(xcore.xdco.b)", "i(vdd)"]


def core_instance():
    nets = ["vdd", "0", "en", "dco_en", "ref", "div_rst"]
    nets += [bits(name, width) for name, width in CONTROLS]
    nets += ["clk_out div", bits("therm", 8), "lead early guard", bits("state", 5)]
    return "Xcore " + " ".join(nets) + " telsil_core"


def loop_run(title, presets, mode, trim, cycles, ref_delay):
    parameters = dict(presets, MODE=MODES[mode], PRESET_TRIM=trim, BOOT_LOAD=1)
    vvp = build_vvp(RUN / f"{title}.vvp", parameters)
    body = sources(ref_delay=ref_delay) + cosim_controls(vvp.name) + [core_instance()]
    stop = ref_delay + cycles * REF_PERIOD + 2e-9
    path = write_deck(title, body, stop, LOOP_PROBES, core=True)
    cpu_before = cpu_seconds
    t, v = simulate(path, LOOP_PROBES)
    return t, v, cpu_seconds - cpu_before


def injection_figures(t, v, zero, start, latency):
    centres, widths = pulse_centres(t, v, "v(xcore.inj)")
    keep = centres > start
    centres, widths = centres[keep], widths[keep]
    if centres.size < 10:
        raise SimulationError(f"only {centres.size} injection pulses in the measured cycles")
    taps = edges(t, v, "v(xcore.tap0)")
    selects = edges(t, v, "v(xcore.sel)")
    crossings = ring_crossings(t, v, "xcore.xdco.")
    phases, expected = [], []
    for centre in centres:
        select = selects[np.argmin(np.abs(selects - (centre - latency)))]
        phases.append(window_of(select, taps) - 1)
        expected.append(undisturbed_crossing(crossings, centre))
    errors, common, spread = measure.injection_errors(centres, np.array(phases), np.array(expected), zero)
    return errors, common, spread, widths


def oscillator_side():
    band, fine, gain, frequency = characterize_oscillator()
    first_divider, divider_delay, fine = characterize_start(band, fine, gain)
    curve = characterize_pull(band, fine, 128, frequency)
    return band, fine, gain, first_divider, divider_delay, curve


def delay_line_side():
    coarse, fine, grows = characterize_delay_line()
    paths = run_side_by_side(lambda trim: pulse_delays(coarse, fine, trim), (64, 192))
    return coarse, fine, grows, paths


def main():
    # the oscillator and the injection path are characterized side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        oscillator = pool.submit(oscillator_side)
        injection_path = pool.submit(delay_line_side)
        band, fine, gain, first_divider, divider_delay, curve = oscillator.result()
        coarse, dll_fine, grows, paths = injection_path.result()
    trim, step, latency = choose_trim(paths, curve["zero"], divider_delay)
    presets = {
        "PRESET_BAND": band, "PRESET_FINE": fine, "PRESET_COARSE": coarse, "PRESET_DLL_FINE": dll_fine,
        "DENSITY": 128, "SEED": 1, "PHASE_INDEX": 0,
        "FINE_SPEEDS_UP_WITH_CODE": int(gain > 0), "FINE_GROWS_DELAY": int(grows),
    }

    # start phase: the first reference edge leads the first divider edge by START_ERROR, which
    # is aimed low in the 200 to 400 ps range because the pull is weak beyond 200 ps
    # the reference source's ramp and impedance put its mid-level crossing about 30 ps after its delay
    ref_delay = first_divider - START_ERROR - 30e-12
    while ref_delay < 4e-9:
        ref_delay += REF_PERIOD

    cycles = SETTLE_CYCLES + MEASURE_CYCLES
    t, v, loop_cpu = loop_run("chaotic", presets, "chaotic", trim, cycles, ref_delay)
    reference = edges(t, v, "v(ref)")
    divider = edges(t, v, "v(div)")
    pairs = measure.edge_offsets(reference, divider)
    pairs = pairs[~np.isnan(pairs)]
    start = reference[-MEASURE_CYCLES - 1]
    errors, common, spread, widths = injection_figures(t, v, curve["zero"], start, latency)
    window = t >= start
    current = -np.trapezoid(v["i(vdd)"][window], t[window]) / (t[window][-1] - t[window][0])
    phase, worst_error = measure.worst(np.nan_to_num(errors, nan=0.0))
    simulated = t[-1] * 1e6

    print(f"dco_band = {band}")
    print(f"dco_fine = {fine}")
    print(f"kdco_mhz = {gain / 1e6:.4f}")
    print(f"dll_coarse = {coarse}")
    print(f"dll_fine = {dll_fine}")
    print(f"trim = {trim}")
    print(f"trim_lsb_ps = {step * 1e12:.2f}")
    print(f"pull_zero_ps = {curve['zero'] * 1e12:.2f}")
    print(f"pull_beta_early = {curve['beta_early']:.3f}")
    print(f"pull_beta_late = {curve['beta_late']:.3f}")
    print(f"start_error_ps = {abs(pairs[0]) * 1e12:.2f}")
    print(f"phase_error_ps = {measure.phase_error(reference, divider, last=MEASURE_CYCLES) * 1e12:.2f}")
    print(f"inj_error_ps = {abs(worst_error) * 1e12:.2f}")
    print(f"inj_common_ps = {common * 1e12:.2f}")
    print(f"inj_spread_ps = {spread * 1e12:.2f}")
    print(f"inj_worst_phase = {phase + 1}")
    print(f"pulse_width_ps = {np.mean(widths) * 1e12:.1f}")
    print(f"power_mw = {current * VDD * 1e3:.3f}")
    print(f"loop_cpu_min_per_us = {loop_cpu / 60 / simulated:.1f}")
    print_bench_cpu()
    note("trim comes from characterization in this bench (pull curve and path delays), not yet from the model")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, RuntimeError, OSError) as error:
        print_bench_cpu()
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
