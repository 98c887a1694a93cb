"""How the operating points of a sign-off run were reached, bench by bench."""
import argparse
import sys
from pathlib import Path

from .crossings import operating_points
from .data import DataError

CIRCUIT = "\nCircuit: "


def ngspice_logs(folder):
    """Every ngspice log below a folder: run.log of a deck, and the logs of a command bench.

    A log is a file ending in .log whose text has ngspice's circuit line. The folder must hold
    at least one, or we raise DataError.
    """
    logs = sorted(path for path in Path(folder).rglob("*.log")
                  if path.is_file() and CIRCUIT in "\n" + path.read_text(errors="replace"))
    if not logs:
        raise DataError(f"{folder}: no ngspice log")
    return logs


def group(path, folder):
    """The bench a log belongs to, with the fault it ran under, if any."""
    parts = path.relative_to(folder).parts
    if "spec" not in parts:
        raise DataError(f"{path}: not under a spec folder")
    where = len(parts) - 1 - parts[::-1].index("spec")
    if where + 2 >= len(parts):
        raise DataError(f"{path}: no run folder below its bench")
    return "/".join(parts[:where] + (parts[where + 1],))


def seconds(run):
    """Time that one run took, from the first file written in its folder to the last.

    Each run is one single-threaded simulator or command, so this is also its CPU time while
    the machine has a core for every run.
    """
    times = [path.stat().st_mtime for path in run.iterdir() if path.is_file()]
    return max(times) - min(times)


def tally(folder):
    """Count, for each bench, its logs and those that needed each helper of an operating point,
    with the seconds its runs took."""
    counts, timed = {}, set()
    for path in ngspice_logs(folder):
        found = operating_points(path.read_text(errors="replace"), path)
        row = counts.setdefault(group(path, folder),
                                {"logs": 0, "gmin": 0, "source": 0, "transient": 0, "failed": 0,
                                 "seconds": 0})
        if path.parent not in timed:
            timed.add(path.parent)
            row["seconds"] += round(seconds(path.parent))
        row["logs"] += 1
        row["gmin"] += found["gmin"] > 0
        row["source"] += found["source"][0] > 0
        row["transient"] += found["transient"][0] > 0
        row["failed"] += found["failed"] > 0
    return counts


def table(counts):
    names = ["logs", "gmin", "source", "transient", "failed", "seconds"]
    width = max(len("bench"), *(len(bench) for bench in counts))
    lines = [f"{'bench':<{width}}  " + "  ".join(f"{name:>9}" for name in names)]
    total = {name: 0 for name in names}
    for bench in sorted(counts):
        lines.append(f"{bench:<{width}}  "
                     + "  ".join(f"{counts[bench][name]:>9}" for name in names))
        for name in names:
            total[name] += counts[bench][name]
    lines.append(f"{'all':<{width}}  " + "  ".join(f"{total[name]:>9}" for name in names))
    return "\n".join(lines) + "\n", total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dayexcite.convergence")
    parser.add_argument("folders", nargs="+", type=Path)
    parser.add_argument("--no-transient", action="append", default=[], metavar="BENCH",
                        help="fail when a run of this bench, outside the faults, used the "
                        "transient fallback")
    arguments = parser.parse_args(argv)
    fell_back = []
    for folder in arguments.folders:
        try:
            counts = tally(folder)
        except DataError as error:
            sys.exit(f"convergence: {error}")
        text, _ = table(counts)
        print(f"{folder}: logs, and of them those that used gmin stepping, source stepping, "
              "the transient fallback, or gave up an operating point, and the seconds that "
              "the runs took")
        print(text, end="")
        fell_back += [f"{folder}: {bench}" for bench in arguments.no_transient
                      if counts.get(bench, {}).get("transient")]
    if fell_back:
        sys.exit("convergence: the transient fallback, whose readings can be 0.1% off, in "
                 + "; ".join(fell_back))


if __name__ == "__main__":
    main()
