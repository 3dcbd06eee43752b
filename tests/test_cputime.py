import pytest

from telsil.cputime import CpuTimeError, ancestor_cpu_seconds


def write_stat(proc, pid, name, parent, utime, stime, cutime=0, cstime=0):
    folder = proc / str(pid)
    folder.mkdir()
    fields = ["S", parent] + [0] * 9 + [utime, stime, cutime, cstime] + [0] * 10
    (folder / "stat").write_text(f"{pid} ({name}) " + " ".join(str(field) for field in fields) + "\n")


@pytest.fixture
def tree(tmp_path):
    write_stat(tmp_path, 1, "init", 0, 5, 5)
    write_stat(tmp_path, 40, "ngspice", 1, 9000, 3000, 600, 0)
    write_stat(tmp_path, 41, "sh", 40, 1, 1)
    write_stat(tmp_path, 42, "python3", 41, 2, 2)
    return tmp_path


def test_nearest_simulator_with_its_children(tree):
    assert ancestor_cpu_seconds(pid=42, proc=tree, ticks_per_second=100) == pytest.approx(126.0)


def test_nearest_of_two_simulators(tree):
    write_stat(tree, 43, "ngspice", 42, 100, 200)
    write_stat(tree, 44, "sh", 43, 0, 0)
    assert ancestor_cpu_seconds(pid=44, proc=tree, ticks_per_second=100) == pytest.approx(3.0)


def test_name_with_spaces_and_parentheses(tree):
    write_stat(tree, 50, "a (b) c", 42, 0, 0)
    assert ancestor_cpu_seconds(pid=50, proc=tree, ticks_per_second=100) == pytest.approx(126.0)


def test_no_simulator_above(tree):
    with pytest.raises(CpuTimeError, match="no process called ngspice"):
        ancestor_cpu_seconds(pid=1, proc=tree, ticks_per_second=100)


def test_missing_process(tree):
    with pytest.raises(CpuTimeError, match="cannot read"):
        ancestor_cpu_seconds(pid=77, proc=tree, ticks_per_second=100)


def test_garbled_stat(tree):
    (tree / "42" / "stat").write_text("42 (python3) S 41 0 0 x\n")
    with pytest.raises(CpuTimeError, match="too few"):
        ancestor_cpu_seconds(pid=42, proc=tree, ticks_per_second=100)
    (tree / "42" / "stat").write_text("42 (python3) S 41" + " 0" * 9 + " x 0 0 0" + " 0" * 10 + "\n")
    with pytest.raises(CpuTimeError, match="garbled"):
        ancestor_cpu_seconds(pid=42, proc=tree, ticks_per_second=100)
