import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from telsil.model import PARAMETERS

ROOT = Path.cwd()
RUN = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TESTS = ROOT / "tests" / "rtl"
MODEL = TESTS / "telsil_loop_model.sv"
HEADER = "telsil_model_parameters.svh"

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


def parameter_header(p):
    """SystemVerilog rendering of the model's parameters for the loop model and the bench."""
    lines = [f"localparam real {name} = {float(p[key])!r};" for name, key in SCALARS.items()]
    if len(p["tap_errors"]) != 10 or len(p["path_delays"]) != 10:
        raise BenchError("tap_errors and path_delays need ten entries each")
    table = sorted(p["pull_table"])
    if len(table) < 2:
        raise BenchError("the pull table needs at least two points")
    lines.append(f"localparam int  PULL_POINTS = {len(table)};")
    lines.append(f"localparam bit  FINE_SPEEDS_UP = 1'b{int(p['fine_sign'] * p['kdco'] > 0)};")
    lines.append(f"localparam bit  FINE_GROWS = 1'b{int(p['dll_fine_step'] > 0)};")
    lines += case_function("tap_error", p["tap_errors"], first=1)
    lines += case_function("path_delay", p["path_delays"], first=1)
    lines += case_function("pull_offset", [offset for offset, _ in table])
    lines += case_function("pull_shift", [shift for _, shift in table])
    return "\n".join(lines) + "\n"


def compile_bench(top, sources, output):
    command = ["iverilog", "-g2012", f"-I{RUN}", f"-I{TESTS}", "-s", top, "-o", str(output)]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed for {top}:\n{result.stdout}{result.stderr}")


def run_bench(vvp, log):
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=RUN)
    log.write_text(result.stdout + result.stderr)
    return result


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    return int(found[0])


def main():
    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / HEADER).write_text(parameter_header(PARAMETERS))
    status = 0
    try:
        # RESET TEST
        compile_bench("telsil_ctrl_reset_tb", [TESTS / "telsil_ctrl_reset_tb.sv", *RTL], RUN / "reset.vvp")
        reset = run_bench(RUN / "reset.vvp", RUN / "reset.log")
        reset_unknowns = figure(reset.stdout, "reset_unknowns")

        # CASES AROUND THE MODEL
        compile_bench("telsil_logic_tb", [TESTS / "telsil_logic_tb.sv", MODEL, *RTL], RUN / "logic.vvp")
        cases = run_bench(RUN / "logic.vvp", RUN / "logic.log")
        if cases.returncode != 0:
            raise BenchError(f"logic bench exited with {cases.returncode}")
        for line in cases.stdout.splitlines():
            if line.startswith("case ") or line.startswith("  ") or line.startswith("failed cases"):
                print(line)
        failures = figure(cases.stdout, "failures")
        listed = len(re.findall(r"^case \S+: FAIL$", cases.stdout, flags=re.MULTILINE))
        if listed != failures:
            raise BenchError(f"{listed} failing cases listed against failures = {failures}")

        print(f"failures = {failures}")
        print(f"reset_unknowns = {reset_unknowns}")
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        status = 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
