import argparse
import csv
import hashlib
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from telsil import measure, wrdata
from telsil.cosim import build_vvp
from telsil.ngspice import deck_cpu_minutes, printed_values, run_deck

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
    "fine_sign": -1,
    "zero_phase": 0.25,
    # pull against offset, ps to ps of advance per pulse
    "pull_table": [(-500.0, 150.0), (0.0, 0.0), (500.0, -150.0)],
    # divider, PFD and TDC
    "divider_delay": 100.0,
    "tdc_lsb": 35.0,
    "tdc_zero": 0.0,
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
    # loop logic
    "kp_shift": 3,
    "ki_shift": 8,
    "density": 128,  # chaotic share of enabled phases, /256
    "seed": 1,
    "logic_delay": 500.0,
}

REFERENCE_PERIOD = 20000.0
FIRST_REFERENCE = 20000.0
REFERENCE_EDGE = 50.0
EDGE_STEP = 3.5
COSIM_DELAY = 1.0
ADC_DELAY = 1.0
OBSERVE_RISE = 2.0
INJECTION_RISE = 10.0
CODE_RISE = 20.0
VDD = 1.8

# The wrapper's first boot clock edge loads the presets at 0.15 ns, and they reach the DCO
# logic_delay later. Until then the DCO runs at all-zero codes. The controller's wrapper
# resets the controller at 10 ps, which sets the band search's codes, and presets its state
# at 0.1 ns.
BOOT_LOAD_TIME = 150.0
CONTROLLER_RESET_TIME = 10.0
CONTROLLER_PRESET_TIME = 100.0
CONTROLLER = "telsil_ctrl_cosim"
STEP_CALIBRATE = 4
STEP_RUN = 5

MODES = {"off": 0, "chaotic": 3}

DLL_NODES = [f"dll_coarse{i}" for i in range(3, -1, -1)] + [f"dll_fine{i}" for i in range(7, -1, -1)]
VECTORS = ["v(ref)", "v(div)", "v(inj)", "v(offset)"] + [f"v({name})" for name in DLL_NODES]

# step runs
STEP_SETTLE_CYCLES = 60
STEP_RESPONSE_CYCLES = 40
STEP_BAND = 0.2  # settling band, share of the step


# CODES AND START STATE

def dll_code(p):
    """DLL code nearest a 20 ns line with fine close to mid-scale."""
    best = None
    for coarse in range(16):
        fine = round((REFERENCE_PERIOD - p["dll_delay_min"] - coarse * p["dll_coarse_step"]) / p["dll_fine_step"])
        if 0 <= fine <= 255 and (best is None or abs(fine - 128) < abs(best[1] - 128)):
            best = (coarse, fine)
    if best is None:
        raise ValueError("no DLL code gives 20 ns")
    return best


def tap10_delay(p, coarse, fine):
    return p["dll_delay_min"] + coarse * p["dll_coarse_step"] + fine * p["dll_fine_step"] + p["tap_errors"][9]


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


def dco_frequency(p, band, fine):
    return p["f0"] + p["kband"] * (band - p["band_ref"]) + p["fine_sign"] * p["kdco"] * (fine - p["fine_ref"])


# CODE SENSES
# The controller ships with fixed senses for its DCO fine bank and delay line DAC. The fitted blocks
# must have the same senses, since the runs take the controller as it ships.
SENSES = ("FINE_SPEEDS_UP_WITH_CODE", "FINE_GROWS_DELAY")


def shipped_senses(source=ROOT / "rtl" / "telsil_ctrl.sv"):
    """The controller's code senses, 0 or 1, from its parameter defaults."""
    text = Path(source).read_text()
    senses = {}
    for name in SENSES:
        found = re.findall(rf"\bparameter\s+bit\s+{name}\s*=\s*1'b([01])", text)
        if len(found) != 1:
            raise ValueError(f"{Path(source).name} gives {name} {len(found)} defaults, not one")
        senses[name] = int(found[0])
    return senses


def fitted_senses(p):
    """The code senses of the fitted DCO and delay line, in the controller's terms."""
    return {"FINE_SPEEDS_UP_WITH_CODE": int(p["fine_sign"] * p["kdco"] > 0),
            "FINE_GROWS_DELAY": int(p["dll_fine_step"] > 0)}


def check_senses(p, shipped=None):
    """Raises where a fitted block's code sense differs from the controller's shipped one."""
    shipped = shipped_senses() if shipped is None else shipped
    fitted = fitted_senses(p)
    differ = [f"{name} fitted {fitted[name]}, shipped {shipped[name]}" for name in SENSES
              if fitted[name] != shipped[name]]
    if differ:
        raise measure.MeasureError("the fitted blocks do not have the controller's code senses: " + ", ".join(differ))


def start_codes(p, controller=None):
    """DCO codes before the first reference edge as (time in ps at which they reach the DCO,
    band, fine), for the run-mode wrapper or, given its settings, the controller's wrapper."""
    arrival = p["logic_delay"] + 0.5 * CODE_RISE
    if controller is None:
        return [(0.0, 0, 0), (BOOT_LOAD_TIME + arrival, round(p["band_ref"]), round(p["fine_ref"]))]
    search_band = 16 if shipped_senses()["FINE_SPEEDS_UP_WITH_CODE"] else 15
    return [(0.0, 0, 0), (CONTROLLER_RESET_TIME + arrival, search_band, 64),
            (CONTROLLER_PRESET_TIME + arrival, controller["BAND"], controller["INTEGRAL"] >> 16)]


def start_state(p, start_error, controller=None):
    """DCO start phase and divider start count for a divider edge start_error after the first ref
    edge, with the presets loaded by the run-mode wrapper or by the controller's wrapper of the
    given settings. The divider's first rising edge comes on DCO rising edge 21 - start count, then
    every 20 edges."""
    codes = start_codes(p, controller)
    edge_time = (FIRST_REFERENCE + start_error - p["divider_delay"] - ADC_DELAY) * 1e-12

    # excess phase of the codes before the last, with the last codes' rate taken from time zero
    gained = 0.0
    for (start, band, fine), (end, _, _) in zip(codes, codes[1:]):
        gained += (dco_frequency(p, band, fine) - p["f0"]) * (end - start) * 1e-12
    last_time, band, fine = codes[-1]
    frequency = dco_frequency(p, band, fine)
    gained -= (frequency - p["f0"]) * last_time * 1e-12

    phase0 = -(gained + frequency * edge_time) % 1.0
    edge = round(phase0 + gained + frequency * edge_time)

    # a DCO that starts high gives the divider one extra rising edge at time zero
    if phase0 < 0.5:
        edge += 1
    return phase0, (21 - edge) % 20


# BUILDS

def build_osdi():
    subprocess.run(["make", "-s", "-f", "mk/model.mk", "model-osdi"], cwd=ROOT, check=True)
    return BUILD / "dco_phase.osdi", BUILD / "edge_guard.osdi"


def timing_header(p):
    lines = []
    for name in ("tdc_lsb", "tdc_zero", "tdc_delay", "arbiter_delay", "flop_delay",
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


def build_timing(p, folder=None):
    """Verilator library of the timing model in a folder of the given one, named by a hash of its
    parameter header and kept for the next call with the same parameters. Only the make targets
    leave the folder to the shared build/model."""
    header = timing_header(p)
    source = ROOT / "model" / "telsil_timing.v"
    key = hashlib.sha1((header + source.read_text()).encode()).hexdigest()[:12]
    folder = Path(folder or BUILD) / f"timing_{key}"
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


def logic_parameters(p, mode, trim, coarse, fine):
    """Settings of the cosimulation wrapper."""
    coarse_per_fine = p["dll_coarse_step"] / p["dll_fine_step"]
    if coarse_per_fine <= 0:
        raise ValueError("the RTL takes coarse and fine DLL steps to have the same sense")
    return {
        "PRESET_BAND": round(p["band_ref"]),
        "PRESET_FINE": round(p["fine_ref"]),
        "PRESET_COARSE": coarse,
        "PRESET_DLL_FINE": fine,
        "COARSE_STEP_FINE": round(coarse_per_fine),
        "PRESET_TRIM": trim,
        "MODE": MODES[mode],
        "DENSITY": p["density"],
        "SEED": p["seed"],
        "KP_SHIFT": p["kp_shift"],
        "KI_SHIFT": p["ki_shift"],
        "HOLD": 0,
        "BOOT_LOAD": 1,
    }


# DECK

def bits(name, width):
    return " ".join(f"{name}{i}" for i in range(width - 1, -1, -1))


def reference_source(cycles, steps=()):
    """Reference as a PWL; each (cycle, shift) of steps moves every edge from that cycle on by
    shift from its place on the grid."""
    high = REFERENCE_PERIOD / 2 - REFERENCE_EDGE
    lines = ["Vref ref 0 pwl(0 0"]
    for n in range(cycles):
        start = FIRST_REFERENCE - REFERENCE_EDGE / 2 + n * REFERENCE_PERIOD
        start += next((shift for cycle, shift in sorted(steps, reverse=True) if n >= cycle), 0.0)
        corners = (start, start + REFERENCE_EDGE, start + REFERENCE_EDGE + high, start + 2 * REFERENCE_EDGE + high)
        lines.append("+ " + " ".join(f"{when:.3f}p {level:g}" for when, level in zip(corners, (0, VDD, VDD, 0))))
    lines[-1] += ")"
    return "\n".join(lines)


def logic_instance(controller, johnson=False):
    """The run-mode wrapper, or the whole controller's with the divider as its second clock. The
    div10 Johnson state is tied to zero unless the deck's divider gives it (johnson)."""
    codes = f"{bits('trim_d', 8)} {bits('mask_d', 10)} {bits('dll_fine_d', 8)} {bits('dll_coarse_d', 4)} " \
            f"{bits('dco_band', 5)} {bits('dco_fine', 7)}"
    detectors = f"ref_d rst_n_d guard_d early_d lead_d {bits('therm_d', 8)}"
    if controller and johnson:
        return (f"Alogic [{bits('state_d', 5)} div_d {detectors}]\n"
                f"+ [bias_en_d dco_en_d div_rst_d {codes}]\n+ logic")
    if controller:
        return (f"Alogic [{bits('state_d', 5)} div_d {detectors}]\n"
                f"+ [bias_en_d dco_en_d div_rst_d {codes}]\n+ logic\n"
                f"Astate [{bits('state_zero', 5)}] [{bits('state_d', 5)}] state_adc\n"
                + "".join(f"Vstate{bit} state_zero{bit} 0 0\n" for bit in range(5))
                + f".model state_adc adc_bridge in_low={VDD / 2} in_high={VDD / 2}")
    return f"Alogic [{detectors}]\n+ [{codes}]\n+ logic"


def divider_input(p, half_start, divider_reset):
    """d_fdiv on the DCO, or for a cold start div2 and a Johnson div10 of XSPICE flip-flops, which
    the controller's div_rst resets as it does the transistor div10, so the band search can read
    the Johnson state. div2 has no reset and starts high when half_start is 1."""
    delay = p["divider_delay"]
    if not divider_reset:
        return "\n".join([
            "Adivider dco_d div_d divider",
            f".model divider d_fdiv div_factor=20 high_cycles=10 i_count={half_start}",
            f"+ rise_delay={delay}p fall_delay={delay}p",
        ])

    # Each flop switches 2 ps after its clock, so that none misses a clock at ff, where the divider
    # delay passes half a DCO period. The delay goes on buffered copies of the flop outputs. An
    # XSPICE flop adds rise_delay or fall_delay to clk_delay, 1 ns unless set, and takes no delay
    # under 1 ps.
    flop_delays = "clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p"
    output_delay = delay - 4.0
    if output_delay < 1.0:
        raise ValueError(f"divider delay {delay} ps is shorter than the model's flops")
    lines = [
        "Aone one one_source",
        ".model one_source d_pullup",
        "Ahalf one dco_d NULL NULL half NULL half_flop",
        f".model half_flop d_tff {flop_delays} ic={half_start}",
    ]
    for bit in range(5):
        data = "~johnson4" if bit == 0 else f"johnson{bit - 1}"
        lines.append(f"Ajohnson{bit} {data} half NULL div_rst_d johnson{bit} NULL johnson")
    lines += [
        f".model johnson d_dff {flop_delays} ic=0",
        "Adivider johnson0 div_d divider_copy",
        f".model divider_copy d_buffer rise_delay={output_delay:.3f}p fall_delay={output_delay:.3f}p",
        f".model state_copy d_buffer rise_delay={output_delay + 1:.3f}p fall_delay={output_delay + 1:.3f}p",
    ]
    lines += [f"Astate{bit} johnson{bit} state_d{bit} state_copy" for bit in range(5)]
    return "\n".join(lines)


def run_monitor(hold_cycles):
    """A flag that rises hold_cycles reference cycles after the mask first leaves all-phase, which is
    when calibration ends, so a cold start can stop once it has held lock that long."""
    if not hold_cycles:
        return ""
    return "\n".join([
        "* RUN MONITOR",
        f"Aall_phase [{bits('mask_d', 10)}] all_phase all_phase_gate",
        ".model all_phase_gate d_and rise_delay=1p fall_delay=1p",
        "Amonitor_one monitor_one monitor_source",
        ".model monitor_source d_pullup",
        "Aheld monitor_one ~all_phase NULL NULL held_d NULL held_flop",
        f".model held_flop d_dff clk_delay={hold_cycles * REFERENCE_PERIOD:.1f}p set_delay=1p reset_delay=1p ic=0",
        "Aheld_dac [held_d] [held] held_dac",
        ".model held_dac dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p",
    ])


def detector_outputs(detector_file):
    """The timing model's lead and thermometer outputs, left on nets of their own when the
    controller reads recorded values instead."""
    if detector_file is None:
        return f"lead_d {bits('therm_d', 8)}"
    return f"lead_m {bits('therm_m', 8)}"


def recorded_detector(detector_file):
    if detector_file is None:
        return ""
    return (f"* RECORDED DETECTOR VALUES\nArecorded [lead_d {bits('therm_d', 8)}] recorded\n"
            f'.model recorded d_source input_file="{detector_file}"')


def detector_values_file(values, path):
    """A d_source file that sets the lead and thermometer lines for each recorded TDC value, the
    controller's signed half-LSB count, a quarter period after the reference rise whose fall reads
    it: values[n] is read on the fall after reference edge n."""
    lines = []
    for n, value in enumerate(values):
        value = int(value)
        if value % 2 == 0 or abs(value) > 17:
            raise measure.MeasureError(f"recorded TDC value {value} is not a mid-rise value")
        count = (abs(value) - 1) // 2
        states = ["1s" if value > 0 else "0s"] + ["1s" if bit < count else "0s" for bit in range(7, -1, -1)]
        time = 0.0 if n == 0 else (FIRST_REFERENCE + n * REFERENCE_PERIOD + REFERENCE_PERIOD / 4) * 1e-12
        lines.append(f"{time:.6e} " + " ".join(states))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def saved_vectors(saved, hold_cycles):
    """A .save card for the vectors a run reads, with the monitor's flag when it stops the run, or
    none, which keeps every vector."""
    if saved is None:
        return ""
    kept = [*saved, *(["v(held)"] if hold_cycles else [])]
    # ngspice runs no analysis when .save names no vector, so a run that reads none keeps ref
    return ".save " + " ".join(kept or ["v(ref)"])


def written_vectors(saved, probes):
    if saved is None:
        return f"wrdata loop.txt {' '.join(VECTORS + list(probes))}"
    return f"wrdata loop.txt {' '.join(saved)}" if saved else ""


def deck(p, logic, timing, osdi, phase0, divider_start, stop, step_cycle=None, step=0.0, controller=False,
         probes=(), divider_reset=False, hold_cycles=None, steps=(), detector_file=None, saved=None):
    dco_osdi, guard_osdi = osdi
    pull = ", ".join(f"{x:g}, {y:g}" for x, y in p["pull_table"])
    period = REFERENCE_PERIOD * 1e-12
    return f"""telsil behavioural loop
.control
pre_osdi {dco_osdi}
pre_osdi {guard_osdi}
.endc

* REFERENCE
{reference_source(math.ceil(stop), steps if step_cycle is None else ((step_cycle, step),))}
Nguard ref edge_guard_model
.model edge_guard_model edge_guard vdd={VDD} edge_step={EDGE_STEP}p

* rst_n is unused, the presets load before the first reference edge
Vrst rst_n 0 {VDD}

* DCO
Ndco {bits('band', 5)} {bits('fine', 7)} inj pull out offset dco_model
.model dco_model dco_phase f0={p['f0']} band_ref={p['band_ref']} fine_ref={p['fine_ref']}
+ kband={p['kband']} kdco={p['kdco']} fine_sign={p['fine_sign']} zero_phase={p['zero_phase']}
+ pulse_width={p['pulse_width']}p phase0={float(phase0)!r} vdd={VDD} edge_step={EDGE_STEP}p

* pull table, 1 V stands for 1 ps
Bpull pull 0 V = pwl(V(offset), {pull})

* BRIDGES
Aadc [ref rst_n out] [ref_d rst_n_d dco_d] adc
.model adc adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay={ADC_DELAY}p fall_delay={ADC_DELAY}p
Acode [{bits('dco_band', 5)} {bits('dco_fine', 7)}] [{bits('band', 5)} {bits('fine', 7)}] code_dac
.model code_dac dac_bridge out_low=0 out_high=1 out_undef=0 t_rise={CODE_RISE}p t_fall={CODE_RISE}p
Ainj [inj_d] [inj] inj_dac
.model inj_dac dac_bridge out_low=0 out_high=1 t_rise={INJECTION_RISE}p t_fall={INJECTION_RISE}p
Aobserve [div_d {bits('dll_coarse_d', 4)} {bits('dll_fine_d', 8)}] [div {bits('dll_coarse', 4)} {bits('dll_fine', 8)}]
+ observe_dac
.model observe_dac dac_bridge out_low=0 out_high={VDD} t_rise={OBSERVE_RISE}p t_fall={OBSERVE_RISE}p

* DIVIDER
{divider_input(p, divider_start, divider_reset)}

* LOOP LOGIC
{logic_instance(controller, johnson=divider_reset)}
.model logic d_cosim simulation="ivlng" sim_args=["{logic}"] delay={p['logic_delay']}p irreversible=1

* TIMING
Atiming [ref_d div_d {bits('mask_d', 10)} {bits('trim_d', 8)} {bits('dll_coarse_d', 4)} {bits('dll_fine_d', 8)}]
+ [inj_d guard_d early_d {detector_outputs(detector_file)}]
+ timing
.model timing d_cosim simulation="{timing}" delay={COSIM_DELAY}p irreversible=2
{recorded_detector(detector_file)}
{run_monitor(hold_cycles)}
{saved_vectors(saved, hold_cycles)}
.option method=trap reltol=1e-4 trtol=3
.control
* ngspice lowers trtol to 1 in a deck with XSPICE devices unless told otherwise
set xtrtol=3
{'stop when v(held) > 0.5' if hold_cycles else ''}
tran 100p {stop * period:.6e} 0 100p uic
{written_vectors(saved, probes)}
let time_points = length(time)
print time_points
* the deck's own CPU time, since runs side by side share the bench's count
shell python3 -m telsil.cputime
.endc
.end
"""


def deck_cpu(log, deck_path):
    """CPU seconds that a deck printed for itself."""
    return deck_cpu_minutes(log, Path(deck_path).name) * 60


# FIGURES

def divider_offsets(t, vectors, grid=None):
    """Nearest divider edge minus each reference edge, or minus the reference grid when given, in ps."""
    references = measure.crossings(t, vectors["v(ref)"], VDD / 2, "rise")
    dividers = measure.crossings(t, vectors["v(div)"], VDD / 2, "rise") - 0.5 * OBSERVE_RISE * 1e-12
    if grid is not None:
        references = grid[:references.size]
    offsets = measure.edge_offsets(references, dividers) * 1e12
    if offsets.size < 11 or not np.all(np.isfinite(offsets)):
        raise measure.MeasureError("too few reference and divider edges")
    return references, offsets


def final_code(vectors, prefix, width):
    return sum(int(vectors[f"v({prefix}{i})"][-1] > VDD / 2) << i for i in range(width))


def figures(t, vectors, p):
    references, offsets = divider_offsets(t, vectors)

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

    coarse = final_code(vectors, "dll_coarse", 4)
    fine = final_code(vectors, "dll_fine", 8)
    values = {
        "start_error_ps": offsets[0],
        "phase_error_ps": np.max(np.abs(offsets[-10:])),
        "phase_mean_ps": np.mean(offsets[-10:]),
        "lock_cycles": lock_cycles if lock_cycles < offsets.size else -1,
    }
    if pulse_offsets:
        values["inj_error_ps"] = np.max(np.abs(pulse_offsets))
        values["inj_mean_ps"] = np.mean(pulse_offsets)
    values["dll_coarse"] = coarse
    values["dll_fine"] = fine
    values["dll_error_ps"] = tap10_delay(p, coarse, fine) - REFERENCE_PERIOD
    return values


def step_response(t, vectors, step_cycle, step):
    """Divider phase against the unstepped reference grid over the cycles after the step."""
    grid = (FIRST_REFERENCE + REFERENCE_PERIOD * np.arange(step_cycle + STEP_RESPONSE_CYCLES + 1)) * 1e-12
    _, phases = divider_offsets(t, vectors, grid)
    baseline = np.mean(phases[step_cycle - 10:step_cycle])
    response = phases[step_cycle:step_cycle + STEP_RESPONSE_CYCLES] - baseline

    # settled from the first cycle after which the response stays within the band
    outside = np.flatnonzero(np.abs(response - step) > STEP_BAND * abs(step))
    settling_cycles = 0 if outside.size == 0 else outside[-1] + 1
    if settling_cycles >= STEP_RESPONSE_CYCLES:
        settling_cycles = -1
    return baseline, response, settling_cycles


# RUNS

# the band search's Kdco bins, in counts over 32 fine codes (20.48 counts for 1 MHz a code), and the
# gain adjustment each sets; above the last bin the adjustment is 2
GAIN_BINS = ((7, -2), (14, -1), (28, 0), (57, 1))
KDCO_COUNTS_PER_MHZ = 20.48

# the controller's gain step: a quarter fine code each way in the 1 MHz bin, doubled for each bin
# below and halved for each above, the cycles N from TDC count 2 to count 5, and Kp = N / 240 fine
# codes a half LSB for 0.10 a cycle at a quarter code, as the quotient N^2 2^16 / (120 2N)
GAIN_OFFSET = 0.25
GAIN_COUNTS = 3
GAIN_DIVISOR = 120
GAIN_TIMEOUT = 256


def gain_adjust(kdco):
    """The gain adjustment that the band search sets for a DCO gain in Hz a fine code."""
    counts = math.floor(abs(kdco) / 1e6 * KDCO_COUNTS_PER_MHZ)
    return next((adjust for top, adjust in GAIN_BINS if counts <= top), 2)


def drift_per_code(p):
    """TDC LSB a reference cycle that one fine code moves the divider edge on the fitted loop."""
    return abs(p["kdco"]) * REFERENCE_PERIOD / (p["f0"] * p["tdc_lsb"])


def gain_step_cycles(p):
    """Cycles from TDC count 2 to count 5 that the gain step counts on the fitted loop, on average
    over the start phase, or None where count 5 comes after the step's time-out."""
    offset = GAIN_OFFSET * 2.0 ** -gain_adjust(p["kdco"])
    drift = drift_per_code(p) * offset
    if drift * GAIN_TIMEOUT <= 5:
        return None
    return GAIN_COUNTS / drift


def loop_gain_setting(p):
    """Kp mantissa and shift that the controller sets from its gain step on the fitted loop, by the
    RTL's own arithmetic on the mean count; after a time-out the Kdco bin's."""
    cycles = gain_step_cycles(p)
    if cycles is None:
        return 0, min(max(p["kp_shift"] + gain_adjust(p["kdco"]), 0), 15)
    quotient = math.floor(cycles * 2 ** 16 / (2 * GAIN_DIVISOR))
    if quotient == 0:
        return 0, 15
    leading = quotient.bit_length() - 1
    normalized = quotient << (17 - leading)
    rounded = ((normalized >> 14) & 7) + ((normalized >> 13) & 1)
    shift = 16 - leading + gain_adjust(p["kdco"])
    if rounded == 8:
        return 0, min(max(shift - 1, 0), 15)
    return rounded, min(max(shift, 0), 15)


def proportional_gain(p):
    """Proportional loop gain a cycle at the Kp that the controller sets on the fitted loop."""
    mantissa, shift = loop_gain_setting(p)
    return 2 * (1 + mantissa / 8) * 2.0 ** -shift * drift_per_code(p)


def controller_parameters(p, start, mode, trim, coarse, fine, integral, log=1):
    """Settings of the controller's wrapper for a preset start, with the gain adjustment that the
    band search would have set and the Kp that the gain step would have set."""
    mantissa, shift = loop_gain_setting(p)
    return {
        "START": start, "BAND": round(p["band_ref"]), "INTEGRAL": round(integral * 2 ** 16), "RESIDUE": 0,
        "DLL_COARSE": coarse, "DLL_FINE": fine, "TRIM": trim, "MODE": MODES[mode],
        "DENSITY": p["density"], "SEED": p["seed"], "KP_SHIFT": p["kp_shift"], "KI_SHIFT": p["ki_shift"],
        "COARSE_STEP_FINE": round(p["dll_coarse_step"] / p["dll_fine_step"]), "GAIN_ADJUST": gain_adjust(p["kdco"]),
        "KP_MANTISSA": mantissa, "KP_SET_SHIFT": shift, "LOG": log,
    }


def read_controller_log(path):
    """Columns of the controller wrapper's cycle log by name; the mask column is binary."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        raise measure.MeasureError(f"{Path(path).name} holds no cycle")
    columns = {}
    for index, name in enumerate(names):
        values = [row[index] for row in rows]
        columns[name] = np.array([int(value, 2) for value in values]) if name == "mask" else \
            np.array([float(value) for value in values])
    return columns


def calibrate(p, coarse, fine, integral, folder, cycles=600, timing=None):
    """The controller's calibrate step in the model, started in lock at the PFD's zero with trim
    at mid-scale. Returns the trim it ends with and the cycles it took. The run is long enough for
    one restart of the search after the stiffness check, about 510 cycles at worst."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settings = controller_parameters(p, 2, "chaotic", 128, coarse, fine, integral)
    phase0, divider_start = start_state(p, p["tdc_zero"], settings)
    osdi = build_osdi()
    timing = timing or build_timing(p, folder)
    logic = build_vvp(folder / "calibrate.vvp", settings, wrapper=CONTROLLER)
    deck_path = folder / "model_calibrate.sp"
    stop = cycles + FIRST_REFERENCE / REFERENCE_PERIOD + 0.5
    deck_path.write_text(deck(p, logic.name, timing, osdi, phase0, divider_start, stop, controller=True,
                              saved=()))
    cpu = deck_cpu(run_deck(deck_path)[0], deck_path)
    log = read_controller_log(folder / "ctrl_1.log")
    done = np.flatnonzero(log["step"] == STEP_RUN)
    if done.size == 0:
        raise measure.MeasureError(f"the model's calibration did not end in {cycles} cycles")
    trim = int(log["trim"][done[0]])
    if trim in (0, 255):
        raise measure.MeasureError(f"the model's calibration ended at trim {trim}, a rail")
    return trim, int(done[0]), cpu


def simulate(p, mode, start_error, cycles, folder, step_cycle=None, step=0.0, dll_offset=0):
    check_senses(p)
    folder.mkdir(parents=True, exist_ok=True)
    coarse, fine = dll_code(p)
    trim = injection_trim(p, coarse, fine)
    phase0, divider_start = start_state(p, start_error)

    osdi = build_osdi()
    timing = build_timing(p)
    logic = build_vvp(folder / "loop_logic.vvp", logic_parameters(p, mode, trim, coarse, fine + dll_offset))

    deck_path = folder / "model_loop.sp"
    stop = cycles + FIRST_REFERENCE / REFERENCE_PERIOD + 0.5
    deck_path.write_text(deck(p, logic.name, timing, osdi, phase0, divider_start, stop, step_cycle, step))
    log, _ = run_deck(deck_path)
    cpu = deck_cpu(log, deck_path)
    t, vectors = wrdata.load(folder / "loop.txt", VECTORS)
    run_figures = {
        "trim": trim,
        "time_points": printed_values(log).get("time_points", math.nan),
        "cpu_s": cpu,
        "cpu_s_per_us": cpu / (stop * REFERENCE_PERIOD * 1e-6),
    }
    return t, vectors, run_figures


def run(mode, start_error, cycles, dll_offset=0, parameters=PARAMETERS, folder=None):
    p = dict(parameters)
    folder = Path(folder or BUILD / f"loop_{mode}_{start_error:g}ps")
    t, vectors, run_figures = simulate(p, mode, start_error, cycles, folder, dll_offset=dll_offset)
    return {**figures(t, vectors, p), **run_figures}


def run_step(mode, step, start_error=0.0, parameters=PARAMETERS, folder=None):
    p = dict(parameters)
    folder = Path(folder or BUILD / f"step_{mode}")
    cycles = STEP_SETTLE_CYCLES + STEP_RESPONSE_CYCLES
    t, vectors, run_figures = simulate(p, mode, start_error, cycles, folder, STEP_SETTLE_CYCLES, step)
    baseline, response, settling_cycles = step_response(t, vectors, STEP_SETTLE_CYCLES, step)

    with open(folder / f"step_{mode}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "time_ns", "reference_ps", "divider_ps"])
        for k, value in enumerate(response):
            time_ns = (FIRST_REFERENCE + (STEP_SETTLE_CYCLES + k) * REFERENCE_PERIOD) * 1e-3
            writer.writerow([k, f"{time_ns:.1f}", f"{step:g}", f"{value:.2f}"])

    values = {
        "step_ps": step,
        "baseline_ps": baseline,
        "settling_cycles": settling_cycles,
        "settling_ns": settling_cycles * REFERENCE_PERIOD * 1e-3 if settling_cycles >= 0 else -1,
        "peak_ps": np.max(response),
        "final_ps": np.mean(response[-10:]),
    }
    return response, {**values, **run_figures}


# MODEL BENCH

RUN_MODES = {"off": 0, "single": 1, "allphase": 2, "chaotic": 3}
OUTPUT_PERIOD = 1000.0
EDGES_PER_REFERENCE = 20
PHASES = 10
START_PHASES = 8

# The locked runs keep only what their figures read. The DCO's excess phase is an internal node
# of its Verilog-A model, and phase = phase0 + f0 t + excess.
LOCKED_VECTORS = ("v(ref)", "v(div)")
EXCESS_PHASE = "v(ndco#excess)"


def pull_zero(table, window=100.0):
    """Offset of the stable zero of a pull table nearest zero offset, and beta, the share of the
    offset that one pulse takes back, from the pull window ps either side of the zero."""
    offsets = np.array([x for x, _ in table], dtype=float)
    pulls = np.array([y for _, y in table], dtype=float)
    if offsets.size < 2 or not np.all(np.isfinite(offsets)) or not np.all(np.isfinite(pulls)):
        raise measure.MeasureError("the pull table is too short or not finite")
    if np.any(np.diff(offsets) <= 0):
        raise measure.MeasureError("the pull table's offsets do not rise")
    zeros = []
    for k in range(offsets.size - 1):
        if pulls[k] > 0 >= pulls[k + 1] or pulls[k] >= 0 > pulls[k + 1]:
            slope = (pulls[k + 1] - pulls[k]) / (offsets[k + 1] - offsets[k])
            zeros.append(offsets[k] - pulls[k] / slope)
    if not zeros:
        raise measure.MeasureError("the pull table has no stable zero")
    zero = min(zeros, key=abs)
    early, late = np.interp([zero - window, zero + window], offsets, pulls)
    return zero, (early - late) / (2 * window)


def ideal_trim(p, coarse, fine):
    """Trim, unrounded, that puts the mean pulse of the ten windows on the ring's zero-pull point
    when the divider edge sits at the PFD's zero, the point the calibration aims for."""
    period = 1e12 / p["f0"]
    stage = (p["dll_delay_min"] + coarse * p["dll_coarse_step"] + fine * p["dll_fine_step"]) / 10.0
    centres = [
        ADC_DELAY + p["tap0_delay"] + k * stage + p["tap_errors"][k - 1] + p["path_delays"][k - 1]
        + p["pulse_delay"] + COSIM_DELAY + 0.5 * (p["pulse_width"] + INJECTION_RISE)
        for k in range(1, PHASES + 1)
    ]
    zero, _ = pull_zero(p["pull_table"])
    target = p["tdc_zero"] - p["divider_delay"] + p["zero_phase"] * period + zero
    return ((target - np.mean(centres)) % period) / p["trim_lsb"]


def calibration_residual(p, trim, coarse, fine):
    """Calibrated trim less the ideal trim in ps, taken to the nearest ring period, since the
    calibration may settle on any aligned edge."""
    period = 1e12 / p["f0"]
    error = (trim - ideal_trim(p, coarse, fine)) * p["trim_lsb"]
    return error - period * round(error / period)


def phase_deviation(edges, period):
    """Edge times less the straight line that fits them best, so a slow drift of the loop leaves
    no trace at the reference offset."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 * EDGES_PER_REFERENCE:
        raise measure.MeasureError(f"{edges.size} output edges, too few for a spur")
    if not np.all(np.isfinite(edges)):
        raise measure.MeasureError("an output edge time is not finite")
    steps = np.diff(edges)
    if np.any(steps < 0.5 * period) or np.any(steps > 1.5 * period):
        raise measure.MeasureError("the output edges are not one period apart")
    count = np.arange(edges.size)
    slope, intercept = np.polyfit(count, edges, 1)
    return edges - (intercept + slope * count)


def tone_amplitude(deviation, samples_per_cycle=EDGES_PER_REFERENCE):
    """Peak amplitude of the component of a sampled deviation at one cycle every
    samples_per_cycle samples, over a whole count of cycles."""
    deviation = np.asarray(deviation, dtype=float)
    if deviation.size % samples_per_cycle:
        raise measure.MeasureError(f"{deviation.size} samples are not a whole count of reference cycles")
    count = np.arange(deviation.size)
    return 2 * abs(np.mean(deviation * np.exp(-2j * np.pi * count / samples_per_cycle)))


def sideband_dbc(theta):
    """Level of each first sideband of a phase modulation of peak theta rad."""
    if not theta > 0:
        raise measure.MeasureError(f"a phase modulation of {theta} rad has no sideband level")
    return 20 * math.log10(theta / 2)


def reference_spur(edges, period=OUTPUT_PERIOD, ratio=EDGES_PER_REFERENCE):
    """Reference spur in dBc from output edge times over a whole count of reference cycles."""
    edges = np.asarray(edges, dtype=float)
    usable = edges.size - edges.size % ratio
    deviation = phase_deviation(edges[:usable], period)
    theta = 2 * np.pi * tone_amplitude(deviation, ratio) / period
    return sideband_dbc(theta), theta


def injection_transfer(rho_beta, phases=PHASES):
    """Share of a per-phase error's reference-rate component that reaches the ring."""
    if not 0 < rho_beta <= 1:
        raise ValueError(f"rho beta {rho_beta} is outside (0, 1]")
    return rho_beta / abs(1 - (1 - rho_beta) * np.exp(-2j * np.pi / phases))


def spur_estimate(p, density):
    """Spur of the per-phase errors through the injection transfer, with rho the share of
    windows firing and beta the pull table's slope at its zero."""
    errors = np.array(p["tap_errors"], dtype=float) + np.array(p["path_delays"], dtype=float)
    component = 2 * abs(np.mean(errors * np.exp(-2j * np.pi * np.arange(1, PHASES + 1) / PHASES)))
    _, beta = pull_zero(p["pull_table"])
    ring = injection_transfer(min(density * beta, 1.0)) * component
    theta = 2 * np.pi * ring / (1e12 / p["f0"])
    return sideband_dbc(theta), component, ring


def step_bandwidth(response, step, reference_period=REFERENCE_PERIOD * 1e-12, points=4096):
    """-3 dB bandwidth in Hz of the phase transfer whose step response, sampled once a reference
    cycle from the first moved edge, is given. The response is taken as settled after its last
    sample, so the impulse response ends there."""
    response = np.asarray(response, dtype=float)
    if response.size < 8 or not np.all(np.isfinite(response)) or step == 0:
        raise measure.MeasureError("the step response is too short, not finite or of a zero step")
    settled = np.mean(response[-max(4, response.size // 8):]) / step
    if abs(settled - 1) > 0.25:
        raise measure.MeasureError(f"the step response ends at {settled:.2f} of the step, not settled")
    impulse = np.diff(np.concatenate([[0.0], response / step]))
    frequencies = np.linspace(0, 0.5 / reference_period, points)
    count = np.arange(impulse.size)
    gain = np.abs(np.exp(-2j * np.pi * np.outer(frequencies, count) * reference_period) @ impulse)
    below = np.flatnonzero(gain < 1 / math.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise measure.MeasureError("the phase transfer does not fall 3 dB below half the reference rate")
    k = below[0]
    share = (gain[k - 1] - 1 / math.sqrt(2)) / (gain[k - 1] - gain[k])
    return frequencies[k - 1] + share * (frequencies[k] - frequencies[k - 1])


def settling_cycles(response, step, band=STEP_BAND):
    """Reference cycles from the step to the first sample after which the response stays within
    band of the step, or None when its last sample is still outside, since the record then
    holds no settled point."""
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or response.size == 0 or not np.all(np.isfinite(response)) or step == 0:
        raise measure.MeasureError("the step response is empty, not finite or of a zero step")
    outside = np.flatnonzero(np.abs(response - step) > band * abs(step))
    if outside.size and outside[-1] == response.size - 1:
        return None
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def locked_run(p, mode, trim, coarse, fine, integral, cycles, folder, step_cycle=None, step=0.0,
               saved=LOCKED_VECTORS, timing=None):
    """The controller's wrapper preset in run mode and in lock at the PFD's zero, for cycles
    reference cycles, keeping the saved vectors. Returns the waveforms, the CPU seconds and the
    DCO's start phase."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settings = controller_parameters(p, 1, "chaotic", trim, coarse, fine, integral)
    settings["MODE"] = RUN_MODES[mode]
    phase0, divider_start = start_state(p, p["tdc_zero"], settings)
    logic = build_vvp(folder / "locked.vvp", settings, wrapper=CONTROLLER)
    deck_path = folder / "model_locked.sp"
    stop = cycles + FIRST_REFERENCE / REFERENCE_PERIOD + 0.5
    timing = timing or build_timing(p, folder)
    deck_path.write_text(deck(p, logic.name, timing, build_osdi(), phase0, divider_start, stop,
                              step_cycle, step, controller=True, saved=saved))
    cpu = deck_cpu(run_deck(deck_path)[0], deck_path)
    t, vectors = wrdata.load(folder / "loop.txt", saved)
    return t, vectors, cpu, phase0


def replay_run(p, settings, values, steps, cycles, folder, start_error=None):
    """The model from the transistor run's start state (the divider start_error after the first
    reference edge, in ps, or at the PFD's zero), the controller's wrapper set as in that run and
    fed the TDC values that run recorded (values[n] read on the fall after reference edge n).
    Returns each reference edge's divider offset in ps and the CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    aim = p["tdc_zero"] if start_error is None else start_error
    phase0, divider_start = start_state(p, aim, settings)
    logic = build_vvp(folder / "replay.vvp", settings, wrapper=CONTROLLER)
    detector = detector_values_file(values, folder / "recorded.txt")
    deck_path = folder / "model_replay.sp"
    stop = cycles + FIRST_REFERENCE / REFERENCE_PERIOD + 0.5
    deck_path.write_text(deck(p, logic.name, build_timing(p, folder), build_osdi(), phase0, divider_start, stop,
                              controller=True, steps=steps, detector_file=detector.name))
    cpu = deck_cpu(run_deck(deck_path)[0], deck_path)
    t, vectors = wrdata.load(folder / "loop.txt", VECTORS)
    _, offsets = divider_offsets(t, vectors)
    return offsets, cpu


def phase_edges(t, phase):
    """Times at which a phase in cycles passes each whole cycle going up, interpolated linearly
    between samples. These are the rising mid-level crossings of the DCO's output."""
    t = np.asarray(t, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if t.ndim != 1 or t.shape != phase.shape or t.size < 2:
        raise measure.MeasureError("the phase needs two or more samples with a time each")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(phase)):
        raise measure.MeasureError("a phase sample or its time is not finite")
    if np.any(np.diff(t) < 0):
        raise measure.MeasureError("the phase samples' times go back")
    # ngspice writes a breakpoint's time twice, so a repeated time keeps its first sample
    kept = np.concatenate([[True], np.diff(t) > 0])
    t, phase = t[kept], phase[kept]
    cycles = np.floor(phase)
    jumps = np.diff(cycles)
    if np.any(np.abs(jumps) > 1):
        raise measure.MeasureError("the phase moves a whole cycle or more between two samples")
    rising = np.flatnonzero(jumps > 0)
    level = cycles[rising + 1]
    t0, t1 = t[rising], t[rising + 1]
    p0, p1 = phase[rising], phase[rising + 1]
    return t0 + (level - p0) / (p1 - p0) * (t1 - t0)


def spur_run(p, mode, trim, coarse, fine, integral, folder, lead_in=64, cycles=128, timing=None):
    """Reference spur of one mode over cycles reference cycles after a lead-in in lock. The DCO's
    rising edges are read from its integrated phase, so the 1 GHz output is never written."""
    t, vectors, cpu, phase0 = locked_run(p, mode, trim, coarse, fine, integral, lead_in + cycles + 1, folder,
                                         saved=LOCKED_VECTORS + (EXCESS_PHASE,), timing=timing)
    references = measure.crossings(t, vectors["v(ref)"], VDD / 2, "rise")
    edges = phase_edges(t, phase0 + p["f0"] * t + vectors[EXCESS_PHASE]) * 1e12
    if references.size < lead_in + cycles:
        raise measure.MeasureError(f"the {mode} spur run has {references.size} reference edges")
    edges = edges[edges >= references[lead_in] * 1e12][:EDGES_PER_REFERENCE * cycles]
    if edges.size < EDGES_PER_REFERENCE * cycles:
        raise measure.MeasureError(f"the {mode} spur run has {edges.size} output edges after its lead-in")
    spur, theta = reference_spur(edges)
    _, offsets = divider_offsets(t, vectors)
    return {"spur_dbc": spur, "theta_rad": theta, "phase_error_ps": float(np.max(np.abs(offsets[lead_in:]))),
            "cpu_s": cpu}


def locked_step(p, mode, step, trim, coarse, fine, integral, folder, settle=STEP_SETTLE_CYCLES,
                cycles=STEP_RESPONSE_CYCLES, timing=None):
    """Divider phase after a reference phase step from lock, against the unstepped grid, less its
    mean over the ten cycles before the step."""
    t, vectors, cpu, _ = locked_run(p, mode, trim, coarse, fine, integral, settle + cycles, folder, settle, step,
                                    timing=timing)
    grid = (FIRST_REFERENCE + REFERENCE_PERIOD * np.arange(settle + cycles + 1)) * 1e-12
    _, phases = divider_offsets(t, vectors, grid)
    if phases.size < settle + cycles:
        raise measure.MeasureError(f"the {mode} step run has {phases.size} divider edges")
    baseline = np.mean(phases[settle - 10:settle])
    return phases[settle:settle + cycles] - baseline, cpu


def start_position(index, phases=START_PHASES):
    """div2 start state and DCO start phase that spread the divider's first edge after its reset
    over the two DCO periods of div2."""
    position = 2 * index / phases
    return int(position), position - int(position)


def lock_time(log, reference_period=REFERENCE_PERIOD * 1e-3):
    """Time in us from reset to the first reference edge in run mode with injection on, held to the
    end of the log, or None when the run never gets there."""
    running = (log["step"] == STEP_RUN) & (log["injection"] == 1)
    if not running[-1]:
        return None
    start = np.flatnonzero(~running)
    first = 0 if start.size == 0 else start[-1] + 1
    return float(log["time_ns"][first]) * 1e-3


def cold_start(p, index, folder, cycles=2100, hold_cycles=64, timing=None):
    """The controller from reset, with the divider held by its reset and started at one of the
    spread start phases. The run stops hold_cycles after calibration ends, or after cycles.
    Returns the lock time in us (None when unlocked), the log and CPU s."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    half_start, phase0 = start_position(index)
    settings = controller_parameters(p, 0, "chaotic", 128, 8, 128, 64)
    logic = build_vvp(folder / "cold.vvp", settings, wrapper=CONTROLLER)
    deck_path = folder / "model_cold.sp"
    stop = cycles + FIRST_REFERENCE / REFERENCE_PERIOD + 0.5
    timing = timing or build_timing(p, folder)
    deck_path.write_text(deck(p, logic.name, timing, build_osdi(), phase0, half_start, stop,
                              controller=True, divider_reset=True, hold_cycles=hold_cycles, saved=()))
    cpu = deck_cpu(run_deck(deck_path)[0], deck_path)
    log = read_controller_log(folder / "ctrl_1.log")
    return lock_time(log), log, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description="Behavioural loop of the telsil clock with the run-mode RTL.")
    parser.add_argument("--mode", choices=tuple(MODES), default="chaotic")
    parser.add_argument("--start-error", type=float, default=None, help="ps, divider late (300, or 0 with --step)")
    parser.add_argument("--cycles", type=int, default=None, help="reference cycles")
    parser.add_argument("--step", type=float, default=None, help="ps, reference phase step after lock")
    parser.add_argument("--dll-offset", type=int, default=0, help="DLL fine codes added to the preset")
    arguments = parser.parse_args(argv)

    if arguments.step is not None:
        start_error = 0.0 if arguments.start_error is None else arguments.start_error
        response, values = run_step(arguments.mode, arguments.step, start_error)
        for k, value in enumerate(response):
            print(f"divider_ps[{k}] = {value:.2f}")
    else:
        start_error = 300.0 if arguments.start_error is None else arguments.start_error
        cycles = arguments.cycles or (60 if arguments.mode == "chaotic" else 200)
        values = run(arguments.mode, start_error, cycles, arguments.dll_offset)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
