import os
import sys
from pathlib import Path


class CpuTimeError(RuntimeError):
    pass


def _stat(pid, proc):
    path = proc / str(pid) / "stat"
    try:
        text = path.read_text()
    except OSError as error:
        raise CpuTimeError(f"cannot read {path}: {error}") from error

    # the command name sits in parentheses and may hold spaces
    if "(" not in text or ")" not in text:
        raise CpuTimeError(f"{path} has no command name")
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 1:].split()
    if len(fields) < 15:
        raise CpuTimeError(f"{path} has {len(fields)} fields after the name, too few")
    try:
        parent = int(fields[1])
        ticks = sum(int(value) for value in fields[11:15])
    except ValueError as error:
        raise CpuTimeError(f"{path} is garbled: {error}") from error
    return name, parent, ticks


def ancestor_cpu_seconds(name="ngspice", pid=None, proc=Path("/proc"), ticks_per_second=None):
    """User and system time of the nearest ancestor called `name`, children included."""
    pid = os.getppid() if pid is None else pid
    ticks_per_second = ticks_per_second or os.sysconf("SC_CLK_TCK")
    seen = set()
    while pid > 0 and pid not in seen:
        seen.add(pid)
        command, parent, ticks = _stat(pid, proc)
        if command == name:
            return ticks / ticks_per_second
        pid = parent
    raise CpuTimeError(f"no process called {name} above this one")


# A deck calls `shell python3 -m telsil.cputime` at the end of its .control block.
def main():
    try:
        seconds = ancestor_cpu_seconds()
    except CpuTimeError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    # a leading newline, since ngspice may leave its progress line open
    print(f"\nbench_cpu_min = {seconds / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
