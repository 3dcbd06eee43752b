import numpy as np
import pytest

from telsil import measure, model, wrdata
from telsil.cosim import build_vvp
from telsil.ngspice import run_deck

# a DCO whose fine code slows it, at a band away from the search's and a fractional integrator
FITTED = dict(model.PARAMETERS, band_ref=11, fine_ref=40.6, kband=15e6, kdco=-1.5e6, fine_sign=-1,
              divider_delay=640.0)
CASES = {
    "default": model.PARAMETERS,
    "divider_900": dict(model.PARAMETERS, divider_delay=900.0),
    "fitted": FITTED,
}


@pytest.fixture(scope="module")
def timing(tmp_path_factory):
    folder = tmp_path_factory.mktemp("timing")
    library = model.build_timing(model.PARAMETERS, folder)
    assert library.is_relative_to(folder)
    return library


def first_offsets(p, folder, timing, aim, cycles=2):
    """Divider offsets in ps of a short off-mode deck from the controller's wrapper, which moves
    no code before the first reference edge."""
    coarse, fine = model.dll_code(p)
    settings = model.controller_parameters(p, 1, "off", model.injection_trim(p, coarse, fine), coarse, fine,
                                           p["fine_ref"])
    phase0, divider_start = model.start_state(p, aim, settings)
    logic = build_vvp(folder / "start.vvp", settings, wrapper=model.CONTROLLER)
    deck = folder / "model_start.sp"
    stop = cycles + model.FIRST_REFERENCE / model.REFERENCE_PERIOD + 0.5
    deck.write_text(model.deck(p, logic.name, timing, model.build_osdi(), phase0, divider_start, stop,
                               controller=True))
    run_deck(deck)
    t, vectors = wrdata.load(folder / "loop.txt", model.VECTORS)
    references = measure.crossings(t, vectors["v(ref)"], model.VDD / 2, "rise")
    dividers = measure.crossings(t, vectors["v(div)"], model.VDD / 2, "rise") - 0.5 * model.OBSERVE_RISE * 1e-12
    return measure.edge_offsets(references, dividers) * 1e12


@pytest.mark.parametrize("case", CASES)
@pytest.mark.parametrize("aim", [0.0, 20.0])
def test_first_divider_edge_lands_on_its_aim(tmp_path, timing, case, aim):
    offsets = first_offsets(CASES[case], tmp_path, timing, aim)
    assert np.isfinite(offsets[0])
    assert offsets[0] == pytest.approx(aim, abs=1.5)


def test_timing_library_builds_in_the_given_folder(timing):
    assert timing.exists()
    assert not timing.is_relative_to(model.BUILD)
    assert model.build_timing(model.PARAMETERS, timing.parent.parent) == timing
