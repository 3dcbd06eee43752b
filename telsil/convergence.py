import argparse
import sys
from pathlib import Path

from telsil.ngspice import printed_values

# figures in ps that the half-step run must hold within 1 ps
TIMING_SUFFIX = "_ps"


def compare(normal, halved):
    """Rows (name, normal, halved, difference) of the figures both runs printed, and the names of
    timing figures that moved by more than 1 ps."""
    rows, moved = [], []
    for name in sorted(set(normal) & set(halved)):
        difference = halved[name] - normal[name]
        rows.append((name, normal[name], halved[name], difference))
        if name.endswith(TIMING_SUFFIX) and abs(difference) > 1.0:
            moved.append(name)
    if not rows:
        raise ValueError("the two runs printed no figure in common")
    return rows, moved


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a bench run beside those of its half-step run.")
    parser.add_argument("normal")
    parser.add_argument("halved")
    arguments = parser.parse_args(argv)
    logs = [printed_values(Path(path).read_text()) for path in (arguments.normal, arguments.halved)]
    rows, moved = compare(*logs)
    print(f"{'figure':32s} {'15 ps':>12s} {'7.5 ps':>12s} {'change':>10s}")
    for name, normal, halved, difference in rows:
        print(f"{name:32s} {normal:12.3f} {halved:12.3f} {difference:+10.3f}")
    print(f"timing figures moved by more than 1 ps: {', '.join(moved) if moved else 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
