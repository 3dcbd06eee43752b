import subprocess
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
COSIM_TOP = "telsil_loop_cosim"


def build_vvp(out_path, params: dict, extra=(), top=None, wrapper=COSIM_TOP) -> Path:
    """Compile the RTL and its d_cosim wrapper into a .vvp file for ivlng.

    params maps wrapper parameter names (PRESET_FINE, MODE, KP_SHIFT, ...)
    to integers. wrapper names the d_cosim top in benches/cosim. extra sources
    go in first, and top names the root when one of them instantiates the
    wrapper. A failed compile raises RuntimeError with iverilog's output.
    """
    out_path = Path(out_path).resolve()
    out_path.parent.mkdir(parents=True, exist_ok=True)
    sources = [Path(source).resolve() for source in extra]
    sources += [REPOSITORY / "benches" / "cosim" / f"{wrapper}.sv"]
    top = top or wrapper
    sources += sorted((REPOSITORY / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-s", top, "-o", str(out_path)]
    command += [f"-P{top}.{name}={int(value)}" for name, value in params.items()]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(
            f"iverilog failed with code {result.returncode}:\n{result.stdout}{result.stderr}"
        )
    return out_path
