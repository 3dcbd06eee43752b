"""Running ngspice decks from bench scripts."""

import os
import re
import subprocess
import threading
import time
from pathlib import Path


class SimulationError(RuntimeError):
    pass


SPICE_INIT = (
    "set num_threads=1\n"
    "set ng_nomodcheck\n"
    "set ngbehavior=hsa\n"
    "set numdgt=10\n"
)


def write_spiceinit(folder):
    """The folder's .spiceinit, replaced in one step. Decks run side by side in one folder, and a
    plain rewrite leaves the file empty for a moment, when an ngspice starting then would run
    without these settings."""
    path = Path(folder) / ".spiceinit"
    if path.exists() and path.read_text() == SPICE_INIT:
        return path
    staging = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    staging.write_text(SPICE_INIT)
    os.replace(staging, path)
    return path


# nice level of decks that the loop bench's chain does not wait for
BACKGROUND = 10


def competing_tasks(nice, proc=Path("/proc"), own=None):
    """Processes running now at nice level `nice` or below, which a new deck at that level would
    share the cores with; niced work yields to it and is not counted. A process that ends during
    the scan is passed over."""
    own = os.getpid() if own is None else own
    try:
        entries = [entry for entry in Path(proc).iterdir() if entry.name.isdigit()]
    except OSError as error:
        raise SimulationError(f"cannot list the processes in {proc}: {error}") from error
    count, read = 0, 0
    for entry in entries:
        try:
            text = (entry / "stat").read_text()
        except OSError:
            continue
        fields = text[text.rfind(")") + 1:].split()
        try:
            state, level = fields[0], int(fields[16])
        except (IndexError, ValueError) as error:
            raise SimulationError(f"{entry / 'stat'} is garbled: {error}") from error
        read += 1
        if state == "R" and level <= nice and int(entry.name) != own:
            count += 1
    if read == 0:
        raise SimulationError(f"no process status could be read in {proc}")
    return count


def machine_cores():
    return len(os.sched_getaffinity(0))


class CoreGate:
    """Starts a bench's decks while the machine has a free core, at most `most` at once. A bench
    with none of its own decks running always starts one, so it never waits on the others."""

    # a deck just started may not be running yet in the kernel's count
    START_SPACING = 2.0
    POLL = 1.0

    def __init__(self, most, cores=None, tasks=competing_tasks):
        self.most = most
        self.cores = cores or machine_cores()
        self.tasks = tasks
        self.running = 0
        self.last_start = -self.START_SPACING
        self.condition = threading.Condition()

    def may_start(self):
        if self.running == 0:
            return True
        if self.running >= self.most or time.monotonic() - self.last_start < self.START_SPACING:
            return False
        return self.tasks(os.getpriority(os.PRIO_PROCESS, 0)) < self.cores

    def __enter__(self):
        with self.condition:
            while not self.may_start():
                self.condition.wait(self.POLL)
            self.running += 1
            self.last_start = time.monotonic()
        return self

    def __exit__(self, *exception):
        with self.condition:
            self.running -= 1
            self.condition.notify_all()
        return False


def run_deck(deck_path, log_path=None, timeout=3600, priority=0):
    """Run one deck in batch mode in its own folder, `priority` nice levels down; return (log text,
    CPU seconds)."""
    deck_path = Path(deck_path)
    folder = deck_path.parent
    write_spiceinit(folder)
    log_path = Path(log_path or deck_path.with_suffix(".log"))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    usage_before = os.times()
    try:
        result = subprocess.run(
            ["nice", "-n", str(priority), "ngspice", "-b", deck_path.name],
            cwd=folder, capture_output=True, text=True, timeout=timeout, env=environment,
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck_path.name}: ngspice ran past {timeout} s") from error
    usage_after = os.times()
    cpu = (usage_after.children_user - usage_before.children_user
           + usage_after.children_system - usage_before.children_system)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{deck_path.name}: ngspice exited {result.returncode}, see {log_path}")
    fatal = re.search(r"^(Error|ERROR)\b.*$", log, re.MULTILINE)
    if fatal and "measure" not in fatal.group(0).lower():
        raise SimulationError(f"{deck_path.name}: {fatal.group(0)} (see {log_path})")

    # ngspice runs on with a d_cosim instance whose library did not load, its outputs held low
    unloaded = re.search(r"^.*failed to load simulation binary.*$", log, re.MULTILINE)
    if unloaded:
        raise SimulationError(f"{deck_path.name}: {unloaded.group(0).strip()} (see {log_path})")
    return log, cpu


def printed_values(log):
    """Values printed as `name = number` in a log, last one wins."""
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return values


def deck_cpu_minutes(log, name):
    """CPU minutes that a deck printed for itself through telsil.cputime. The bench's count of
    finished children takes in every run that ended beside it, so a deck that printed none fails."""
    minutes = printed_values(log).get("bench_cpu_min")
    if minutes is None:
        raise SimulationError(f"{name} printed no CPU time")
    return minutes
