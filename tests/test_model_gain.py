import json
import re
import subprocess
from pathlib import Path

import pytest

from telsil import model

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ROOT / "tests" / "cases" / "logic_corners.json"


@pytest.fixture(scope="module")
def gain_bench(tmp_path_factory):
    output = tmp_path_factory.mktemp("gain") / "telsil_gain_tb.vvp"
    subprocess.run(["iverilog", "-g2012", f"-I{ROOT / 'tests' / 'rtl'}", "-s", "telsil_gain_tb", "-o", str(output),
                    str(ROOT / "tests" / "rtl" / "telsil_gain_tb.sv"), str(ROOT / "rtl" / "telsil_gain.sv")],
                   check=True, capture_output=True, text=True)
    return output


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_preset_gain_equals_the_gain_step(gain_bench, corner):
    # the wrapper's preset Kp against the RTL gain step on the same fitted loop (sign-off run named
    # in the cases file)
    p = json.loads(CORNERS.read_text())["corners"][corner]
    result = subprocess.run(["vvp", "-n", str(gain_bench), f"+kdco={abs(p['kdco'])}", f"+tdc_lsb={p['tdc_lsb']}"],
                            capture_output=True, text=True, check=True)
    found = re.search(r"^setting (\d+) (\d+) (\d+)$", result.stdout, flags=re.MULTILINE)
    assert found, result.stdout
    mantissa, shift, fallback = (int(value) for value in found.groups())
    assert fallback == 0
    assert (mantissa, shift) == model.loop_gain_setting(p)
    assert 0.085 < model.proportional_gain(p) < 0.115
