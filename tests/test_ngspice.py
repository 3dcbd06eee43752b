import subprocess

import pytest

from telsil import ngspice
from telsil.ngspice import CoreGate, SimulationError, running_tasks


def gate(most, cores, load):
    result = CoreGate(most, cores=cores, tasks=lambda: load[0])
    result.START_SPACING = 0.0
    return result


def test_first_deck_starts_on_a_full_machine():
    load = [16]
    busy = gate(4, 8, load)
    assert busy.may_start()
    with busy:
        assert not busy.may_start()
        load[0] = 7
        assert busy.may_start()


def test_gate_holds_its_own_limit_on_an_idle_machine():
    load = [0]
    idle = gate(2, 8, load)
    with idle:
        with idle:
            assert idle.running == 2
            assert not idle.may_start()
        assert idle.may_start()
    assert idle.running == 0


def test_start_spacing_waits_for_the_kernel_count():
    load = [0]
    spaced = CoreGate(3, cores=8, tasks=lambda: load[0])
    with spaced:
        assert not spaced.may_start()


def test_running_tasks_reads_the_snapshot(tmp_path):
    path = tmp_path / "loadavg"
    path.write_text("3.10 2.50 1.20 5/812 4242\n")
    assert running_tasks(path) == 4
    path.write_text("0.00 0.00 0.00 1/90 17\n")
    assert running_tasks(path) == 0


@pytest.mark.parametrize("text", ["", "3.10 2.50 1.20\n", "3.10 2.50 1.20 x/812 4242\n"])
def test_running_tasks_fails_on_a_garbled_file(tmp_path, text):
    path = tmp_path / "loadavg"
    path.write_text(text)
    with pytest.raises(SimulationError):
        running_tasks(path)


def test_running_tasks_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        running_tasks(tmp_path / "none")


def fake_ngspice(monkeypatch, output):
    monkeypatch.setattr(ngspice.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, output, ""))


def test_deck_whose_cosimulation_did_not_load_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "Cannot open shared library missing/telsil_timing.so\n"
                              "Instance: atiming   Message: d_cosim failed to load simulation binary "
                              "missing/telsil_timing.so.\nbench_cpu_min = 0.1\n")
    deck = tmp_path / "model_cold.sp"
    deck.write_text("* deck\n")
    with pytest.raises(SimulationError, match="failed to load simulation binary"):
        ngspice.run_deck(deck)


def test_deck_that_ran_returns_its_log(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "time_points = 12\nbench_cpu_min = 0.1\n")
    deck = tmp_path / "model_cold.sp"
    deck.write_text("* deck\n")
    log, _ = ngspice.run_deck(deck)
    assert "time_points = 12" in log
