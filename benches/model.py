import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# the worktree's own package, ahead of any installed copy
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from telsil import measure, model  # noqa: E402
from telsil.characterize import CharacterizationError, characterize, finite  # noqa: E402
from telsil.ngspice import BACKGROUND, CoreGate, SimulationError  # noqa: E402

CORNER = os.environ.get("SIGNOFF_CORNER", "tt")

# decks start while the machine has a free core
SIMULATIONS_AT_ONCE = 8
SIMULATION_GATE = CoreGate(SIMULATIONS_AT_ONCE)

SPUR_MODES = ("off", "single", "allphase", "chaotic")
SPUR_LEAD_IN = 64
SPUR_CYCLES = 128
STEP_PS = 200.0
STEP_CYCLES = 120
COLD_START_CYCLES = 2100

PARAMETER_KEYS = ("f0", "band_ref", "fine_ref", "kband", "kdco", "fine_sign", "zero_phase", "pull_table",
                  "divider_delay", "tdc_lsb", "tdc_zero", "dll_delay_min", "dll_coarse_step", "dll_fine_step",
                  "tap0_delay", "tap_errors", "path_delays", "pulse_delay", "trim_lsb", "pulse_width")

ERRORS = (SimulationError, measure.MeasureError, RuntimeError, OSError, ValueError, KeyError, IndexError,
          TypeError, ZeroDivisionError)


def note(text):
    print(f"note: {text}", file=sys.stderr, flush=True)


def print_bench_cpu():
    usage = os.times()
    print(f"bench_cpu_min = {(usage.children_user + usage.children_system) / 60:.1f}", flush=True)


def gated(run):
    def run_gated(*args, **kwargs):
        with SIMULATION_GATE:
            return run(*args, **kwargs)
    return run_gated


# CHARACTERIZATION

def stored_parameters(path):
    """Fitted parameters from an earlier loop or model bench run, for development only."""
    try:
        p = json.loads(Path(path).read_text())
        missing = [key for key in PARAMETER_KEYS if key not in p]
        if missing:
            raise KeyError(f"no {', '.join(missing)}")
        p = {**model.PARAMETERS, **p}
        p["pull_table"] = [tuple(pair) for pair in p["pull_table"]]
        coarse, fine = model.dll_code(p)
    except ERRORS + (json.JSONDecodeError,) as error:
        raise CharacterizationError(f"parameter file {path}: {error}") from error
    return finite(f"parameter file {path}", p), {"coarse": coarse, "dll_fine": fine, "integral": p["fine_ref"]}


# MODEL RUNS

def calibration(p, state, folder, timing):
    trim, cycles, cpu = model.calibrate(p, state["coarse"], state["dll_fine"], state["integral"],
                                        folder / "calibration", timing=timing)
    residual = model.calibration_residual(p, trim, state["coarse"], state["dll_fine"])
    ideal = model.ideal_trim(p, state["coarse"], state["dll_fine"])
    note(f"calibration: trim {trim} after {cycles} cycles, ideal {ideal:.2f}, {cpu:.1f} CPU seconds")
    return {"trim": trim, "cycles": cycles, "ideal": ideal, "residual_ps": residual}


def spur(p, state, trim, mode, folder, timing):
    result = model.spur_run(p, mode, trim, state["coarse"], state["dll_fine"], state["integral"],
                            folder / f"spur_{mode}", SPUR_LEAD_IN, SPUR_CYCLES, timing)
    note(f"spur {mode}: {result['spur_dbc']:.1f} dBc, peak phase {result['theta_rad'] * 1e3:.3f} mrad, "
         f"divider within {result['phase_error_ps']:.1f} ps, {result['cpu_s']:.1f} CPU seconds")
    return result


def step(p, state, trim, mode, folder, timing):
    response, cpu = model.locked_step(p, mode, STEP_PS, trim, state["coarse"], state["dll_fine"],
                                      state["integral"], folder / f"step_{mode}", cycles=STEP_CYCLES, timing=timing)
    note(f"step {mode}: {' '.join(f'{value:.1f}' for value in response)}, {cpu:.1f} CPU seconds")
    return response, model.settling_cycles(response, STEP_PS)


def print_settling(mode, response, settling):
    if settling is None:
        note(f"step_{mode}_settling_ns has no figure: the {mode} response is {response[-1] - STEP_PS:+.1f} ps "
             f"from the step at the end of its {response.size} cycles, outside the "
             f"{model.STEP_BAND * STEP_PS:.0f} ps band")
        return
    print(f"step_{mode}_settling_ns = {settling * model.REFERENCE_PERIOD * 1e-3:.0f}")


def cold_start(p, index, folder, timing):
    lock, log, cpu = model.cold_start(p, index, folder / f"cold_{index}", COLD_START_CYCLES, timing=timing)
    start, phase = model.start_position(index)
    steps = " ".join(f"{int(value)}@{time * 1e-3:.2f}" for value, time in first_times(log["step"], log["time_ns"]))
    note(f"cold start {index} (div2 {start}, DCO phase {phase:.2f}): "
         f"{'no lock' if lock is None else f'locked at {lock:.2f} us'}, steps {steps}, {cpu:.1f} CPU seconds")
    return lock


def first_times(values, times):
    """Each value of a log column with the time in ns at which it first appears in a run of it."""
    changes = np.flatnonzero(np.diff(values) != 0) + 1
    return [(values[k], times[k]) for k in np.concatenate([[0], changes])]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench of the telsil clock at one corner.")
    parser.add_argument("--parameters", help="fitted parameters from a loop bench run, for development only")
    parser.add_argument("--folder", help="run folder when SIGNOFF_DIR is not set")
    arguments = parser.parse_args(argv)

    # BACKGROUND PRIORITY
    # The loop bench's chain waits on no model bench deck, so every deck of this bench, the
    # characterization's too, runs at a lower priority.
    os.nice(BACKGROUND)

    run_folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.folder or ROOT / "build" / "model" / "bench")
    run_folder.mkdir(parents=True, exist_ok=True)
    model.run_deck = gated(model.run_deck)

    # CHARACTERIZATION AND FIT
    if arguments.parameters:
        p, state = stored_parameters(arguments.parameters)
    else:
        p, state = characterize(run_folder)
    model.build_osdi()
    timing = model.build_timing(p, run_folder)

    # MODEL RUNS
    with ThreadPoolExecutor(max_workers=2 + model.START_PHASES) as pool:
        calibrated = pool.submit(calibration, p, state, run_folder, timing)
        starts = [pool.submit(cold_start, p, index, run_folder, timing) for index in range(model.START_PHASES)]
        trim = calibrated.result()["trim"]
        spurs = {mode: pool.submit(spur, p, state, trim, mode, run_folder, timing) for mode in SPUR_MODES}
        steps = {mode: pool.submit(step, p, state, trim, mode, run_folder, timing) for mode in ("off", "chaotic")}
        calibrated = calibrated.result()
        spurs = {mode: future.result() for mode, future in spurs.items()}
        steps = {mode: future.result() for mode, future in steps.items()}
        locks = [future.result() for future in starts]

    # FIGURES
    print(f"calibration_trim = {calibrated['trim']}")
    print(f"calibration_cycles = {calibrated['cycles']}")
    print(f"calibration_ideal_trim = {calibrated['ideal']:.2f}")
    print(f"calibration_residual_ps = {calibrated['residual_ps']:.2f}")
    for mode in SPUR_MODES:
        print(f"spur_{mode}_dbc = {spurs[mode]['spur_dbc']:.2f}")
    print(f"spur_advantage_db = {spurs['single']['spur_dbc'] - spurs['chaotic']['spur_dbc']:.2f}")
    print(f"spur_advantage_allphase_db = {spurs['allphase']['spur_dbc'] - spurs['chaotic']['spur_dbc']:.2f}")
    for mode, density in (("allphase", 1.0), ("chaotic", p["density"] / 256)):
        estimate, component, _ = model.spur_estimate(p, density)
        print(f"spur_{mode}_estimate_dbc = {estimate:.2f}")
    print(f"phase_error_component_ps = {component:.3f}")

    print(f"step_bandwidth_mhz = {model.step_bandwidth(steps['off'][0], STEP_PS) / 1e6:.3f}")
    for mode in ("off", "chaotic"):
        print_settling(mode, *steps[mode])

    unlocked = [index for index, lock in enumerate(locks) if lock is None]
    if unlocked:
        note(f"start phases {' '.join(str(index) for index in unlocked)} did not hold lock within "
             f"{COLD_START_CYCLES * model.REFERENCE_PERIOD * 1e-6:.0f} us, so lock_time_us has no figure")
    else:
        print(f"lock_time_us = {max(locks):.2f}")
        print(f"lock_time_best_us = {min(locks):.2f}")
    print_bench_cpu()


if __name__ == "__main__":
    try:
        main()
    except ERRORS + (CharacterizationError,) as error:
        print_bench_cpu()
        print(f"model bench failed at {CORNER}: {error}", file=sys.stderr)
        sys.exit(1)
