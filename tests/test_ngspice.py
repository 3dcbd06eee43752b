import subprocess

import pytest

from telsil import ngspice
from telsil.ngspice import CoreGate, SimulationError, competing_tasks


def gate(most, cores, load):
    result = CoreGate(most, cores=cores, tasks=lambda nice: load[0])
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
    spaced = CoreGate(3, cores=8, tasks=lambda nice: load[0])
    with spaced:
        assert not spaced.may_start()


def write_stat(proc, pid, name, state, nice):
    folder = proc / str(pid)
    folder.mkdir()
    fields = [state, 1] + [0] * 14 + [nice] + [0] * 20
    (folder / "stat").write_text(f"{pid} ({name}) " + " ".join(str(field) for field in fields) + "\n")


@pytest.fixture
def proc(tmp_path):
    write_stat(tmp_path, 1, "init", "S", -10)
    write_stat(tmp_path, 40, "ngspice", "R", 0)
    write_stat(tmp_path, 41, "ngspice", "R", 10)
    write_stat(tmp_path, 42, "ngspice (two)", "R", 0)
    write_stat(tmp_path, 43, "python3", "S", 0)
    write_stat(tmp_path, 44, "python3", "R", 0)
    (tmp_path / "self").mkdir()
    return tmp_path


def test_niced_tasks_yield_to_a_foreground_deck(proc):
    assert competing_tasks(0, proc, own=44) == 2
    assert competing_tasks(10, proc, own=44) == 3
    assert competing_tasks(-5, proc, own=44) == 0


def test_own_process_is_not_counted(proc):
    assert competing_tasks(0, proc, own=99) == 3


def test_garbled_status_fails(proc):
    (proc / "40" / "stat").write_text("40 (ngspice) R 1 2\n")
    with pytest.raises(SimulationError):
        competing_tasks(0, proc, own=44)


def test_no_readable_status_fails(tmp_path):
    with pytest.raises(SimulationError):
        competing_tasks(0, tmp_path)
    with pytest.raises(SimulationError):
        competing_tasks(0, tmp_path / "none")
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
