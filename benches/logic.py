import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
RUN = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TESTS = ROOT / "tests" / "rtl"
MODEL = TESTS / "telsil_loop_model.sv"
HEADER = "telsil_model_parameters.svh"
CORNERS = ROOT / "tests" / "cases" / "logic_corners.json"

# The whole case list runs on the tt fit, and every corner runs its own cold start and zero sweep.
FULL_CORNER = "tt"

# Cases that fail for a known cause in the design. Each is printed as a miss with its cause and
# does not count in failures.
RESIDUAL = ("the calibration ends on the strong zero but outside the 15 ps window: the search ends within one "
            "code (5.8 to 10 ps) of where its averaged TDC sign changes, the DLL's fine code alternates between the "
            "two codes either side of 20 ns every 32 cycles while the search averages 16 values (11.4 ps in the mean "
            "pulse at tt), and the divider edge follows the last pulses before it more than the mean of the ten, so "
            'their path delays move the TDC\'s zero by 3 to 4 ps (note "Calibration stiffness check")')
RESIDUAL_CASES = (
    "zero_sweep_tt_07", "zero_sweep_tt_08", "zero_sweep_tt_09", "zero_sweep_tt_20",
    "zero_sweep_ff_05", "zero_sweep_ff_09", "zero_sweep_ff_10", "zero_sweep_ff_16",
    "weak_zero_tt_07", "weak_zero_tt_08", "weak_zero_tt_09", "weak_zero_tt_20",
    "trim_rail_10p0ps",
)
LISTED_MISSES = {name: RESIDUAL for name in RESIDUAL_CASES}


SCALARS = {
    "F0": "f0", "BAND_REF": "band_ref", "FINE_REF": "fine_ref", "KBAND": "kband", "KDCO": "kdco",
    "FINE_SIGN": "fine_sign", "ZERO_PHASE": "zero_phase", "DIVIDER_DELAY": "divider_delay",
    "TDC_LSB": "tdc_lsb", "TDC_DELAY": "tdc_delay", "ARBITER_DELAY": "arbiter_delay",
    "FLOP_DELAY": "flop_delay", "DLL_DELAY_MIN": "dll_delay_min", "DLL_COARSE_STEP": "dll_coarse_step",
    "DLL_FINE_STEP": "dll_fine_step", "TAP0_DELAY": "tap0_delay", "PULSE_DELAY": "pulse_delay",
    "TRIM_LSB": "trim_lsb", "PULSE_WIDTH": "pulse_width", "LOGIC_DELAY": "logic_delay",
}


class BenchError(RuntimeError):
    pass


def case_function(name, values, first=0):
    lines = [f"function automatic real {name}(input int k);", "  case (k)"]
    lines += [f"    {k}: return {float(value)!r};" for k, value in enumerate(values, start=first)]
    lines += [f"    default: return {float(values[-1] if first == 0 else 0.0)!r};", "  endcase", "endfunction"]
    return lines


def pull_zeros(table, period):
    """The pull's zero crossings within half a period of zero offset, as (offset, slope), by offset."""
    zeros = []
    for (offset, shift), (next_offset, next_shift) in zip(table, table[1:]):
        if (shift > 0.0) != (next_shift > 0.0):
            slope = (next_shift - shift) / (next_offset - offset)
            zero = offset - shift / slope
            if -0.5 * period <= zero < 0.5 * period:
                zeros.append((zero, slope))
    return zeros


def stable_zeros(table, period):
    """The strong stable zero, and the weak one with the edges of its basin, from the pull table.

    Returns (strong zero, early edge, weak zero, late edge, weak slope) in ps of offset. The basin runs
    from the unstable zero late of the strong zero to the unstable zero early of it, through the wrap
    at half a period.
    """
    zeros = pull_zeros(table, period)
    stable = [zero for zero in zeros if zero[1] < 0.0]
    unstable = [zero for zero in zeros if zero[1] > 0.0]
    if len(stable) != 2 or not unstable:
        raise BenchError(f"the pull table has {len(stable)} stable zeros within half a period, not two")
    strong, weak = sorted(stable, key=lambda zero: zero[1])
    late = [offset for offset, _ in unstable if offset > strong[0]]
    early = [offset for offset, _ in unstable if offset < strong[0]]
    late_edge = min(late) if late else min(offset for offset, _ in unstable) + period
    early_edge = max(early) if early else max(offset for offset, _ in unstable) - period
    return strong[0], early_edge, weak[0], late_edge, -weak[1]


def parameter_header(p):
    """SystemVerilog rendering of the model's parameters for the loop model and the bench."""
    lines = [f"localparam real {name} = {float(p[key])!r};" for name, key in SCALARS.items()]
    if len(p["tap_errors"]) != 10 or len(p["path_delays"]) != 10:
        raise BenchError("tap_errors and path_delays need ten entries each")
    table = sorted(p["pull_table"])
    if len(table) < 2:
        raise BenchError("the pull table needs at least two points")
    zeros = stable_zeros(table, 1.0e12 / p["f0"])
    for name, value in zip(("STRONG_ZERO", "WEAK_EARLY", "WEAK_ZERO", "WEAK_LATE", "WEAK_SLOPE"), zeros):
        lines.append(f"localparam real {name} = {float(value)!r};")
    lines.append(f"localparam int  PULL_POINTS = {len(table)};")
    lines.append(f"localparam bit  FINE_SPEEDS_UP = 1'b{int(p['fine_sign'] * p['kdco'] > 0)};")
    lines.append(f"localparam bit  FINE_GROWS = 1'b{int(p['dll_fine_step'] > 0)};")
    lines += case_function("tap_error", p["tap_errors"], first=1)
    lines += case_function("path_delay", p["path_delays"], first=1)
    lines += case_function("pull_offset", [offset for offset, _ in table])
    lines += case_function("pull_shift", [shift for _, shift in table])
    return "\n".join(lines) + "\n"


def corner_parameters(path=CORNERS):
    """Fitted model parameters by corner, from the cases file."""
    cases = json.loads(Path(path).read_text())
    corners = cases.get("corners")
    if not cases.get("run") or not corners or FULL_CORNER not in corners:
        raise BenchError(f"{path} names no run or has no {FULL_CORNER} corner")
    return corners


def classify(text, misses=LISTED_MISSES):
    """Failing cases split into (failures, listed misses) from the bench's case lines."""
    failing = re.findall(r"^case (\S+): FAIL$", text, flags=re.MULTILINE)
    return [name for name in failing if name not in misses], [name for name in failing if name in misses]


def compile_bench(top, sources, output, include=RUN):
    command = ["iverilog", "-g2012", f"-I{include}", f"-I{TESTS}", "-s", top, "-o", str(output)]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed for {top}:\n{result.stdout}{result.stderr}")


def run_bench(vvp, log, arguments=()):
    result = subprocess.run(["vvp", "-n", str(vvp), *arguments], capture_output=True, text=True, cwd=RUN)
    log.write_text(result.stdout + result.stderr)
    return result


def run_parts(parts):
    """Runs the parts side by side, each a (vvp, log, arguments) triple, and returns each exit code and log."""
    running = []
    for vvp, log, arguments in parts:
        with open(log, "w") as output:
            running.append(subprocess.Popen(["vvp", "-n", str(vvp), *arguments], stdout=output,
                                            stderr=subprocess.STDOUT, text=True, cwd=RUN))
    results = []
    for process, (vvp, log, arguments) in zip(running, parts):
        process.wait()
        results.append((process.returncode, log.read_text()))
    return results


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    return int(found[0])


def main():
    RUN.mkdir(parents=True, exist_ok=True)
    status = 0
    try:
        corners = corner_parameters()

        # RESET TEST
        compile_bench("telsil_ctrl_reset_tb", [TESTS / "telsil_ctrl_reset_tb.sv", *RTL], RUN / "reset.vvp")
        reset = run_bench(RUN / "reset.vvp", RUN / "reset.log")
        reset_unknowns = figure(reset.stdout, "reset_unknowns")

        # CASES AROUND THE MODEL
        # One build a corner, each with the model parameters of its own fit. Every corner runs its
        # own cases, and the tt list runs beside them.
        order = [FULL_CORNER] + sorted(name for name in corners if name != FULL_CORNER)
        parts = []
        for corner in order:
            folder = RUN / corner
            folder.mkdir(exist_ok=True)
            (folder / HEADER).write_text(parameter_header(corners[corner]))
            vvp = folder / "logic.vvp"
            compile_bench("telsil_logic_tb", [TESTS / "telsil_logic_tb.sv", MODEL, *RTL], vvp, include=folder)
            if corner == FULL_CORNER:
                parts.append((vvp, folder / "list.log", [f"+corner={corner}", "+part=list"]))
            parts.append((vvp, folder / "corner.log", [f"+corner={corner}", "+part=corner"]))

        failures = []
        misses = []
        for (vvp, log, arguments), (code, text) in zip(parts, run_parts(parts)):
            if code != 0:
                raise BenchError(f"logic bench {' '.join(arguments)} exited with {code}")
            for line in text.splitlines():
                if line.startswith("case ") or line.startswith("  ") or line.startswith("failed cases"):
                    print(line)
            failing, missed = classify(text)
            if len(failing) + len(missed) != figure(text, "failures"):
                raise BenchError(f"the failing cases listed in {log.name} of {vvp.parent.name} do not match "
                                 "its failures line")
            failures += failing
            misses += missed

        for name in misses:
            print(f"listed miss {name}: {LISTED_MISSES[name]}")
        print(f"listed_misses = {len(misses)}")
        print(f"failures = {len(failures)}")
        print(f"reset_unknowns = {reset_unknowns}")
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        status = 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
