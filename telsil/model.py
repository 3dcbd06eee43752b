"""Behavioural loop of the telsil clock: writes and runs the ngspice model deck."""

import argparse
import hashlib
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from telsil import measure, wrdata
from telsil.ngspice import printed_values, run_deck

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "model"

# PARAMETERS
# Times in ps, frequencies in Hz. A later step fits these from the block benches at each corner.
PARAMETERS = {
    # DCO
    "f0": 1.0e9,
    "band_ref": 16,
    "fine_ref": 64,
    "kband": 12.0e6,
    "kdco": 1.0e6,
    "fine_sign": 1,
    "zero_phase": 0.25,
    # pull against offset, ps to ps of advance per pulse
    "pull_table": [(-500.0, 150.0), (0.0, 0.0), (500.0, -150.0)],
    # divider, PFD and TDC
    "divider_delay": 100.0,
    "tdc_lsb": 35.0,
    "tdc_delay": 1000.0,
    "arbiter_delay": 100.0,
    "flop_delay": 150.0,
    # DLL
    "dll_delay_min": 16000.0,
    "dll_coarse_step": 800.0,
    "dll_fine_step": 10.0,
    "tap0_delay": 100.0,
    "tap_errors": [0.0] * 10,
    # selector and pulse generator
    "path_delays": [150.0] * 10,
    "pulse_delay": 300.0,
    "trim_lsb": 8.0,
    "pulse_width": 120.0,
    # loop controller
    "kp": 0.22,
    "ki": 1.0 / 64,
    "density": 0.5,
    "seed": 0x1D872B41,
}

REFERENCE_PERIOD = 20000.0
FIRST_REFERENCE = 20000.0
RESET_RELEASE = 5000.0
EDGE_STEP = 3.5
COSIM_DELAY = 1.0
ADC_DELAY = 1.0
OBSERVE_RISE = 2.0
INJECTION_RISE = 10.0
CONTROLLER_DELAY = 500.0
VDD = 1.8


# CODES AND START STATE

def dll_code(p):
    """DLL code nearest a 20 ns line with fine close to mid-scale."""
    best = None
    for coarse in range(16):
        fine = round((20000.0 - p["dll_delay_min"] - coarse * p["dll_coarse_step"]) / p["dll_fine_step"])
        if 0 <= fine <= 255 and (best is None or abs(fine - 128) < abs(best[1] - 128)):
            best = (coarse, fine)
    if best is None:
        raise ValueError("no DLL code gives 20 ns")
    return best


def injection_trim(p, coarse, fine):
    """Trim that centres the mean pulse on the ring's zero-pull point when the TDC reads zero."""
    period = 1e12 / p["f0"]
    stage = (p["dll_delay_min"] + coarse * p["dll_coarse_step"] + fine * p["dll_fine_step"]) / 10.0
    centres = [
        ADC_DELAY + p["tap0_delay"] + k * stage + p["tap_errors"][k - 1] + p["path_delays"][k - 1]
        + p["pulse_delay"] + COSIM_DELAY + 0.5 * (p["pulse_width"] + INJECTION_RISE)
        for k in range(1, 11)
    ]
    zero_pull = p["zero_phase"] * period - p["divider_delay"]
    shift = (zero_pull - np.mean(centres)) % period
    trim = round(shift / p["trim_lsb"])
    if not 0 <= trim <= 255:
        raise ValueError(f"trim {trim} out of range")
    return trim


def start_state(p, start_error):
    """DCO start phase and divider start count for a divider edge start_error after the first ref edge.

    The divider's first rising edge comes on DCO rising edge 21 - start count, then every 20 edges.
    """
    period = 1e12 / p["f0"]
    target = (FIRST_REFERENCE + start_error - p["divider_delay"]) / period

    # the DCO runs at all-zero codes until the controller's first output reaches it
    zero_codes = p["f0"] - p["kband"] * p["band_ref"] - p["fine_sign"] * p["kdco"] * p["fine_ref"]
    lost = (p["f0"] - zero_codes) * (1.0 + CONTROLLER_DELAY + 10.0) * 1e-12
    phase0 = (lost - target) % 1.0
    edge = round(phase0 - lost + target)

    # a DCO that starts high gives the divider one extra rising edge at time zero
    if phase0 % 1.0 < 0.5:
        edge += 1
    return phase0, (21 - edge) % 20


# BUILDS

def build_osdi():
    subprocess.run(["make", "-s", "-f", "mk/model.mk", "model-osdi"], cwd=ROOT, check=True)
    return BUILD / "dco_phase.osdi", BUILD / "edge_guard.osdi"


def timing_header(p):
    lines = []
    for name in ("tdc_lsb", "tdc_delay", "arbiter_delay", "flop_delay",
                 "dll_delay_min", "dll_coarse_step", "dll_fine_step", "tap0_delay",
                 "pulse_delay", "trim_lsb", "pulse_width"):
        lines.append(f"localparam real {name.upper()} = {float(p[name])!r};")
    for function, values in (("tap_error", p["tap_errors"]), ("path_delay", p["path_delays"])):
        lines.append(f"function real {function}(input integer k);")
        lines.append("  case (k)")
        lines += [f"    {k}: {function} = {float(value)!r};" for k, value in enumerate(values, start=1)]
        lines.append(f"    default: {function} = 0.0;")
        lines.append("  endcase")
        lines.append("endfunction")
    return "\n".join(lines) + "\n"


def build_timing(p):
    """Verilator library of the timing model, cached by its parameter header."""
    header = timing_header(p)
    source = ROOT / "model" / "telsil_timing.v"
    key = hashlib.sha1((header + source.read_text()).encode()).hexdigest()[:12]
    folder = BUILD / f"timing_{key}"
    library = folder / "telsil_timing.so"
    if library.exists():
        return library
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "telsil_timing_params.vh").write_text(header)
    shutil.copy(source, folder / source.name)
    result = subprocess.run(
        ["ngspice", "vlnggen", "--", "--timing", "-Wno-WIDTHEXPAND", "-Wno-ZERODLY", f"-I{folder}", source.name],
        cwd=folder, capture_output=True, text=True)
    if not library.exists():
        raise RuntimeError(f"Verilator build failed:\n{result.stdout}\n{result.stderr}")
    return library


def build_controller(p, mode, trim, coarse, fine, out_path):
    """Icarus image of the stand-in controller."""
    settings = {
        "MODE": {"off": 0, "chaotic": 3}[mode],
        "DENSITY": round(p["density"] * 256),
        "SEED": p["seed"],
        "KP": round(p["kp"] * 65536),
        "KI": round(p["ki"] * 65536),
        "FINE_START": round(p["fine_ref"]),
        "BAND": round(p["band_ref"]),
        "TRIM": trim,
        "DLL_COARSE": coarse,
        "DLL_FINE": fine,
    }
    command = ["iverilog", "-g2012", "-o", str(out_path)]
    command += [f"-Ploop_standin.{name}={value}" for name, value in settings.items()]
    command.append(str(ROOT / "model" / "loop_standin.v"))
    subprocess.run(command, check=True)
    return out_path


# DECK

def bits(name, width):
    return " ".join(f"{name}{i}" for i in range(width - 1, -1, -1))


def deck(p, controller, timing, osdi, phase0, divider_start, stop):
    dco_osdi, guard_osdi = osdi
    pull = ", ".join(f"{x:g}, {y:g}" for x, y in p["pull_table"])
    period = REFERENCE_PERIOD * 1e-12
    return f"""telsil behavioural loop
.control
pre_osdi {dco_osdi}
pre_osdi {guard_osdi}
.endc

* REFERENCE AND RESET
Vref ref 0 pulse(0 {VDD} {FIRST_REFERENCE - 25}p 50p 50p {REFERENCE_PERIOD / 2 - 50}p {REFERENCE_PERIOD}p)
Vrst rst_n 0 pwl(0 0 {RESET_RELEASE}p 0 {RESET_RELEASE + 50}p {VDD})
Nguard ref edge_guard_model
.model edge_guard_model edge_guard vdd={VDD} edge_step={EDGE_STEP}p

* DCO
Ndco {bits('band', 5)} {bits('fine', 7)} inj pull out offset dco_model
.model dco_model dco_phase f0={p['f0']} band_ref={p['band_ref']} fine_ref={p['fine_ref']}
+ kband={p['kband']} kdco={p['kdco']} fine_sign={p['fine_sign']} zero_phase={p['zero_phase']}
+ pulse_width={p['pulse_width']}p phase0={phase0!r} vdd={VDD} edge_step={EDGE_STEP}p

* pull table, 1 V stands for 1 ps
Bpull pull 0 V = pwl(V(offset), {pull})

* BRIDGES
Aadc [ref rst_n out] [ref_d rst_n_d dco_d] adc
.model adc adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay={ADC_DELAY}p fall_delay={ADC_DELAY}p
Acode [{bits('dco_band', 5)} {bits('dco_fine', 7)}] [{bits('band', 5)} {bits('fine', 7)}] code_dac
.model code_dac dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p
Ainj [inj_d] [inj] inj_dac
.model inj_dac dac_bridge out_low=0 out_high=1 t_rise={INJECTION_RISE}p t_fall={INJECTION_RISE}p
Aobserve [div_d] [div] observe_dac
.model observe_dac dac_bridge out_low=0 out_high={VDD} t_rise={OBSERVE_RISE}p t_fall={OBSERVE_RISE}p

* DIVIDER
Adivider dco_d div_d divider
.model divider d_fdiv div_factor=20 high_cycles=10 i_count={divider_start}
+ rise_delay={p['divider_delay']}p fall_delay={p['divider_delay']}p

* CONTROLLER
Acontroller [ref_d rst_n_d guard_d early_d lead_d {bits('therm_d', 8)}]
+ [{bits('trim_d', 8)} {bits('mask_d', 10)} {bits('dll_fine_d', 8)} {bits('dll_coarse_d', 4)} {bits('dco_band', 5)} {bits('dco_fine', 7)}]
+ controller
.model controller d_cosim simulation="ivlng" sim_args=["{controller}"] delay={CONTROLLER_DELAY}p irreversible=1

* TIMING
Atiming [ref_d div_d {bits('mask_d', 10)} {bits('trim_d', 8)} {bits('dll_coarse_d', 4)} {bits('dll_fine_d', 8)}]
+ [inj_d guard_d early_d lead_d {bits('therm_d', 8)}]
+ timing
.model timing d_cosim simulation="{timing}" delay={COSIM_DELAY}p irreversible=2

.option method=trap reltol=1e-4
.control
tran 100p {stop * period:.6e} 0 100p uic
wrdata loop.txt v(ref) v(div) v(inj) v(offset)
let time_points = length(time)
print time_points
.endc
.end
"""


# FIGURES

def figures(t, vectors, p):
    references = measure.crossings(t, vectors["v(ref)"], VDD / 2, "rise")
    dividers = measure.crossings(t, vectors["v(div)"], VDD / 2, "rise") - 0.5 * OBSERVE_RISE * 1e-12
    offsets = []
    for when in references:
        nearest = dividers[np.argmin(np.abs(dividers - when))] if dividers.size else math.nan
        offsets.append((nearest - when) * 1e12)
    offsets = np.array(offsets)
    if offsets.size < 11 or not np.all(np.isfinite(offsets)):
        raise measure.MeasureError("too few reference and divider edges")

    inside = np.abs(offsets) <= 2 * p["tdc_lsb"]
    outside = np.flatnonzero(~inside)
    lock_cycles = 0 if outside.size == 0 else outside[-1] + 1

    pulse_offsets = []
    rising = measure.crossings(t, vectors["v(inj)"], 0.5, "rise")
    falling = measure.crossings(t, vectors["v(inj)"], 0.5, "fall")
    last = references[-10]
    for start in rising[rising >= last]:
        end = falling[falling > start]
        if end.size:
            pulse_offsets.append(np.interp(0.5 * (start + end[0]), t, vectors["v(offset)"]))

    values = {
        "start_error_ps": offsets[0],
        "phase_error_ps": np.max(np.abs(offsets[-10:])),
        "phase_mean_ps": np.mean(offsets[-10:]),
        "lock_cycles": lock_cycles if lock_cycles < offsets.size else -1,
    }
    if pulse_offsets:
        values["inj_error_ps"] = np.max(np.abs(pulse_offsets))
        values["inj_mean_ps"] = np.mean(pulse_offsets)
    return values


def run(mode, start_error, cycles, parameters=PARAMETERS, folder=None):
    p = dict(parameters)
    folder = Path(folder or BUILD / f"loop_{mode}")
    folder.mkdir(parents=True, exist_ok=True)
    coarse, fine = dll_code(p)
    trim = injection_trim(p, coarse, fine)
    phase0, divider_start = start_state(p, start_error)

    osdi = build_osdi()
    timing = build_timing(p)
    controller = build_controller(p, mode, trim, coarse, fine, folder / "controller.vvp")

    deck_path = folder / "model_loop.sp"
    stop = cycles + FIRST_REFERENCE / REFERENCE_PERIOD + 0.5
    deck_path.write_text(deck(p, controller.name, timing, osdi, phase0, divider_start, stop))
    log, cpu = run_deck(deck_path)
    t, vectors = wrdata.load(folder / "loop.txt", ["v(ref)", "v(div)", "v(inj)", "v(offset)"])

    values = figures(t, vectors, p)
    values["trim"] = trim
    values["time_points"] = printed_values(log).get("time_points", math.nan)
    values["cpu_s"] = cpu
    values["cpu_s_per_us"] = cpu / (stop * REFERENCE_PERIOD * 1e-6)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mode", choices=("chaotic", "off"), default="chaotic")
    parser.add_argument("--start-error", type=float, default=300.0, help="ps, divider late")
    parser.add_argument("--cycles", type=int, default=None, help="reference cycles")
    arguments = parser.parse_args(argv)
    cycles = arguments.cycles or (60 if arguments.mode == "chaotic" else 200)
    values = run(arguments.mode, arguments.start_error, cycles)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
