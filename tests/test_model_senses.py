import json
from pathlib import Path

import pytest

from telsil import measure, model

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ROOT / "tests" / "cases" / "logic_corners.json"

HEADER = """module telsil_ctrl #(
  parameter bit FINE_SPEEDS_UP_WITH_CODE = 1'b{speeds_up},
  parameter bit FINE_GROWS_DELAY         = 1'b{grows}
) ();
endmodule
"""


def controller(tmp_path, text):
    source = tmp_path / "telsil_ctrl.sv"
    source.write_text(text)
    return source


def test_shipped_senses_are_read_from_the_defaults(tmp_path):
    for speeds_up, grows in ((0, 1), (1, 0)):
        source = controller(tmp_path, HEADER.format(speeds_up=speeds_up, grows=grows))
        assert model.shipped_senses(source) == {"FINE_SPEEDS_UP_WITH_CODE": speeds_up, "FINE_GROWS_DELAY": grows}


def test_shipped_controller_is_slower_with_fine_code_and_longer_with_line_code():
    assert model.shipped_senses() == {"FINE_SPEEDS_UP_WITH_CODE": 0, "FINE_GROWS_DELAY": 1}


@pytest.mark.parametrize("text", ["module telsil_ctrl ();\nendmodule\n",
                                  HEADER.format(speeds_up=0, grows="x"),
                                  HEADER.format(speeds_up=0, grows=1) * 2])
def test_missing_or_garbled_defaults_fail(tmp_path, text):
    with pytest.raises(ValueError):
        model.shipped_senses(controller(tmp_path, text))


def test_fitted_senses_follow_the_gains():
    p = dict(model.PARAMETERS, fine_sign=-1, kdco=8e5, dll_fine_step=20.0)
    assert model.fitted_senses(p) == {"FINE_SPEEDS_UP_WITH_CODE": 0, "FINE_GROWS_DELAY": 1}
    p = dict(p, fine_sign=1, dll_fine_step=-20.0)
    assert model.fitted_senses(p) == {"FINE_SPEEDS_UP_WITH_CODE": 1, "FINE_GROWS_DELAY": 0}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_every_fitted_corner_has_the_shipped_senses(corner):
    # the fits of the sign-off run named in the cases file
    p = json.loads(CORNERS.read_text())["corners"][corner]
    model.check_senses(p)


@pytest.mark.parametrize("change, name", [({"dll_fine_step": -20.0}, "FINE_GROWS_DELAY"),
                                          ({"fine_sign": 1}, "FINE_SPEEDS_UP_WITH_CODE")])
def test_a_sense_that_differs_fails(change, name):
    p = {**model.PARAMETERS, "fine_sign": -1, "kdco": 8e5, "dll_fine_step": 20.0, **change}
    with pytest.raises(measure.MeasureError, match=name):
        model.check_senses(p)
