import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from telsil import characterize, measure, model
from telsil.characterize import (CONTROLS, CORE_PREROLL, DCO_START, DIVIDER_RELEASE, PATH_TRIMS, REF_CROSSING,
                                 REF_PERIOD, TAP_STEP, assign_windows, bits, core_start_sources, cosim_controls,
                                 edges, fitted_model, injection_path, periodic_edges, preset_codes, pulse_centres,
                                 ring_crossings, simulate, sources, tap0_delay, write_deck)
from telsil.cosim import build_vvp
from telsil.ngspice import BACKGROUND, SimulationError

ROOT = Path.cwd()
RUN = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])

CORNER = os.environ.get("SIGNOFF_CORNER", "tt")

OUT_PERIOD = 1e-9

# transistor run: the controller switches injection on at the third reference edge (INJECTION_EDGE),
# once the delay line has run two cycles from the operating point, with its window opened wide and the
# divider placed START_OFFSET late of the PFD's zero. Its first mask comes on the next edge, so the
# cycles from there are the injection's step response; after them two reference steps put the
# divider 20 ps either side of the PFD's zero
INJECTION_EDGE = 2
INJECTION_WINDOW = 15
START_OFFSET = 100e-12
FIRST_PULSE_CYCLE = INJECTION_EDGE + 1
STEP_CYCLES = 4
LEAD_IN_CYCLES = FIRST_PULSE_CYCLE + STEP_CYCLES
MEASURE_CYCLES = 10
REF_STEPS = ((LEAD_IN_CYCLES, 20e-12), (LEAD_IN_CYCLES + 5, -20e-12))

# off-mode step: the oscillator side closed by the controller with injection off, the reference
# stepped after three lead-in cycles by about 160 ps, held between three and five TDC LSB
OFF_LEAD_IN = 3
OFF_STEP = 160e-12
OFF_STEP_LSB = (3, 5)

# settling run: behavioural DCO and dividers, stopped once injection has been on for twelve cycles,
# so its last ten cycles start two cycles after the first pulse; it fails at twice the count that
# the fitted gains need
INJECTED_CYCLES = 12
# a capture takes about three cycles, and the controller switches injection on once the TDC reads
# under two LSB
CAPTURE_CYCLES = 3
WINDOW_LSB = 2
# the plan's 300, 400 and 200 ps; the first divider edge lands a ps or two short of its aim, so ff
# aims 10 ps above the row's 200 ps floor
START_ERRORS = {"tt": 300e-12, "ss": 400e-12, "ff": 210e-12}

MODES = {"off": 0, "single": 1, "allphase": 2, "chaotic": 3}

def note(text):
    print(f"note: {text}", file=sys.stderr)


def print_bench_cpu():
    usage = os.times()
    print(f"bench_cpu_min = {(usage.children_user + usage.children_system) / 60:.1f}", flush=True)


# INJECTION TRIM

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


def selector_cleared(prefix):
    """The phase selector's retimed mask starts cleared, as the controller's mask of zero leaves it
    once the line has run; the operating point otherwise leaves its flops in any state, and the
    first windows of the first cycle fired before the controller switched injection on."""
    return ["* BENCH START: the selector's retimed mask bits cleared at the operating point",
            ".ic " + " ".join(f"v({prefix}enable{k})=0" for k in range(1, 11))]


def core_sources(references):
    return core_start_sources(references, "xcore.") + selector_cleared("xcore.xsel.")


def moved_edge(edge, integral_from, integral_to, gain):
    """A divider edge of a ring started at DCO_START, moved from one integrator to another, which
    acts from the ring's start on."""
    later_each_second = -(integral_to - integral_from) * gain / 1.0e9
    return edge + (edge - DCO_START) * later_each_second


def transistor_run(state, ideal, pfd_zero, sense):
    """Every block on transistors from the locked state with injection on, the reference stepped
    to either side of the PFD's zero after the lead-in."""
    parameters = dict(state["logic"], LOG=1)
    vvp = build_vvp(RUN / "transistor.vvp", parameters, wrapper=model.CONTROLLER)
    # two edges past the measured cycles, where the integrator answers the last of them
    cycles = LEAD_IN_CYCLES + MEASURE_CYCLES + 2
    first = state["first_divider"] - pfd_zero - START_OFFSET
    references = periodic_edges(first, cycles, REF_STEPS)
    body = core_sources(references) + cosim_controls(vvp.name, preset_codes(parameters)) + [core_instance()]
    stop = references[-1] + 1e-9
    t, v, cpu = simulate(write_deck("transistor", body, stop, LOOP_PROBES, core=True), LOOP_PROBES, chain=True)

    reference = edges(t, v, "v(ref)")
    divider = edges(t, v, "v(div)")
    released = divider[divider > DIVIDER_RELEASE + CORE_PREROLL]
    if released.size == 0:
        raise SimulationError("the transistor run's divider gave no edge after its reset was released")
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
        "start_placement_error_ps": (released[0] - state["first_divider"]) * 1e12,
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
    injected_from = slice(FIRST_PULSE_CYCLE, LEAD_IN_CYCLES)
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


def off_mode_step(ring, first_divider, pfd_zero, tdc_lsb, logic):
    """The oscillator side closed by the controller in run mode with injection off, the integrator
    at the start run's value for 1.000 GHz, and the reference stepped after the lead-in. It starts
    as the start run and the whole core do. The ring's own frequency over the lead-in gives the
    model's replay its code for 1.000 GHz."""
    parameters = dict(logic, LOG=6)
    vvp = build_vvp(RUN / "off_step.vvp", parameters, wrapper=model.CONTROLLER)
    step = float(np.clip(OFF_STEP, OFF_STEP_LSB[0] * tdc_lsb, OFF_STEP_LSB[1] * tdc_lsb))
    steps = ((OFF_LEAD_IN, step),)
    cycles = OFF_LEAD_IN + MEASURE_CYCLES + 2
    references = periodic_edges(first_divider - pfd_zero, cycles, steps)
    body = core_start_sources(references) + cosim_controls(vvp.name, preset_codes(parameters)) + [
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
    t, v, cpu = simulate(write_deck("off_step", body, stop, probes), probes, priority=BACKGROUND)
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


def settling_count(p, start_error):
    """Reference cycles that the controller's gains on the fitted loop need from the start error to
    twelve cycles of injection: the proportional path takes out a share g of the offset each cycle
    until the TDC reads inside the injection window."""
    share = model.proportional_gain(p)
    if share <= 0:
        raise SimulationError(f"the fitted proportional gain is {share:.3f} a cycle")
    window = WINDOW_LSB * p["tdc_lsb"] * 1e-12
    approach = max(1.0 - window / start_error, 0.0) / share
    return CAPTURE_CYCLES + math.ceil(approach) + INJECTED_CYCLES


def stop_after_injection(first_reference, injected_cycles):
    """Control lines that stop the run at the reference edge that ends the given count of cycles
    from the one in which the first injection pulse lands. A run in which no pulse lands goes on
    to its own stop."""
    return [
        f"stop when v(inj) > {VDD / 2:.4f}",
        "run",
        "let first_pulse = time[length(time) - 1]",
        f"let first_cycle = floor((first_pulse - {first_reference:.6e}) / {REF_PERIOD:.6e})",
        f"let until = {first_reference:.6e} + (first_cycle + {injected_cycles}) * {REF_PERIOD:.6e} + 1n",
        "if first_pulse < until",
        "  delete all",
        "  stop when time > $&until",
        "  resume",
        "end",
    ]


def settling_run(state, p, start_error):
    """Behavioural DCO and dividers fitted at the corner, every other block on transistors, from
    the settled state with the divider start_error late of the PFD's zero, until injection has
    been on for twelve cycles."""
    parameters = dict(state["logic"], LOG=2)
    vvp = build_vvp(RUN / "settling.vvp", parameters, wrapper=model.CONTROLLER)
    needed = settling_count(p, start_error)
    timeout = 2 * needed
    references = periodic_edges(4e-9 + REF_CROSSING, timeout)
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
    control = stop_after_injection(references[0], INJECTED_CYCLES)
    t, v, cpu = simulate(write_deck("settling", body, stop, SETTLING_PROBES, osdi=osdi, run=control),
                         SETTLING_PROBES, priority=BACKGROUND)

    pulses = edges(t, v, "v(inj)")
    if pulses.size == 0:
        raise SimulationError(f"no injection pulse in the settling run's {timeout} cycles, twice the "
                              f"{needed} that the fitted gains need")
    cycles = int((pulses[0] - references[0]) // REF_PERIOD) + INJECTED_CYCLES + 1
    reference = edges(t, v, "v(ref)")
    if cycles > timeout or reference.size < cycles:
        raise SimulationError(f"the settling run reached {reference.size} reference edges, and injection had "
                              f"not been on for {INJECTED_CYCLES} cycles by its time-out at {timeout}")
    reference = reference[:cycles]
    divider = edges(t, v, "v(div)")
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
        "settling_cycles_needed": needed,
        "settling_cpu_min": cpu,
    }


# START STATE

def choose_seed(parameters, first=LEAD_IN_CYCLES, cycles=MEASURE_CYCLES, fewest=3):
    """Code seed of the transistor run, under which every window fires `fewest` times in the
    measured cycles and some window fires in every cycle of the injection's step."""
    return characterize.choose_seed(parameters, first, cycles, fewest, firing_from=FIRST_PULSE_CYCLE)


def main():
    # CHARACTERIZATION
    ring, line, pfd_zero, tdc_lsb, _ = characterize.blocks()
    curve = ring["curve"]
    p = fitted_model(ring, line, pfd_zero, tdc_lsb)
    (RUN / "model_parameters.json").write_text(json.dumps(p, indent=1) + "\n")
    # The start run starts as the whole core does, and its first divider edge places the reference of
    # the runs that start from the integrator. Until the first reference edge clocks the controller,
    # its fine code holds the integrator's whole part, not the dithered mean, so the edge is moved to
    # that code (about 20 ps at tt).
    preset = model.controller_parameters(p, 1, "off", 128, line["coarse"], line["dll_fine"], ring["integral"])
    preset_fine = preset_codes(preset)["fine"]
    first_divider = moved_edge(ring["first_divider"], ring["fine"], preset_fine, ring["gain"])

    # a ring whose divider edge sits at the PFD's zero has its zero-pull points here after each
    # reference edge, modulo the ring period
    ideal = pfd_zero - ring["divider_delay"] + curve["zero"]
    characterized_trim, step, _ = choose_trim(line["paths"], ideal)

    # OFF-MODE STEP, beside the chain of calibration and transistor run
    off_logic = model.controller_parameters(p, 1, "off", characterized_trim, line["coarse"], line["dll_fine"],
                                            ring["integral"])
    with ThreadPoolExecutor(max_workers=3) as pool:
        off_step = pool.submit(off_mode_step, ring, first_divider, pfd_zero, tdc_lsb, off_logic)

        # CALIBRATION IN THE MODEL
        trim, calibration_cycles, calibration_cpu = model.calibrate(
            p, line["coarse"], line["dll_fine"], ring["integral"], RUN / "model_calibration")
        note(f"model calibration: trim {trim} after {calibration_cycles} cycles and {calibration_cpu / 60:.2f} "
             f"CPU minutes, {characterized_trim} from the path runs")

        # both runs switch injection on from the TDC, the transistor run with its window opened to
        # take the injection's step
        logic = model.controller_parameters(p, 1, "chaotic", trim, line["coarse"], line["dll_fine"],
                                            ring["integral"])
        injecting = dict(logic, INJECTION_WINDOW=INJECTION_WINDOW)
        injecting["SEED"] = logic["SEED"] = choose_seed(injecting)
        state = {"logic": logic, "first_divider": first_divider}
        sense = 1 if ring["gain"] > 0 else -1
        start_error = START_ERRORS.get(CORNER, 300e-12)

        def transistor_then_model():
            result = transistor_run(dict(state, logic=injecting), ideal, pfd_zero, sense)
            return dict(result, **model_agreement(p, injecting, result, off_step.result()))

        # TWO RUNS SIDE BY SIDE
        settling = pool.submit(settling_run, state, p, start_error)
        transistor = pool.submit(transistor_then_model)
        settled, locked, off = settling.result(), transistor.result(), off_step.result()

    print(f"dco_band = {ring['band']}")
    print(f"dco_integrator = {ring['integral']:.4f}")
    print(f"off_step_ps = {off['step_ps']:.1f}")
    print(f"off_step_integrator = {off['integral']:.3f}")
    print(f"off_step_cpu_min = {off['cpu']:.2f}")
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
