"""Runs of each block's shortest bench where the specification's ranges cross, and their record."""
import argparse
import csv
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .data import DataError

CONFIG = Path("crossings/dayexcite.toml")
OUT = Path("build/crossings")
RECORD = Path("results/crossings.txt")

# block, bench, and why that bench is the shortest that does the block's job
BLOCKS = [
    ("nmirror", "margin", "one operating point per range, and it holds every NMOS mirror and "
     "cascode device to its saturation margin"),
    ("nbias", "margin", "the bias loop sets vcn, so the cascode and mirror margins fail when the "
     "loop biases them wrongly"),
    ("nbias", "startup", "the only bench that starts the source from a dead state, through a "
     "supply ramp, a late reference and a power-down release"),
    ("pcore", "compliance", "two DC sweeps of the output, for flatness, headroom and the ratio of "
     "the arrays"),
    ("control", "settle", "both range edges into the sensor load, with the start-up follower "
     "watched through them"),
    ("control", "function", "the only bench that measures the output with power-down asserted"),
]
BENCHES = list(dict.fromkeys(bench for _, bench, _ in BLOCKS))
SUPPLIES = ("3.0", "3.6")
CROSSINGS = ([("slow_cold", "3.6"), ("fast_hot", "3.0")]
             + [(f"{process}_{end}", supply) for process in ("slow_fast", "fast_slow")
                for end in ("cold", "hot") for supply in SUPPLIES])
PARALLEL = 4

# ngspice 45 wording for the helpers of an operating point
GMIN_STARTED = ("Note: Starting dynamic gmin stepping", "Note: Starting true gmin stepping",
                "Note: Starting gmin stepping", "Note: Starting spice3 gmin stepping")
GMIN_ENDED = ("Note: Dynamic gmin stepping completed", "Warning: Dynamic gmin stepping failed",
              "Note: True gmin stepping completed", "Warning: True gmin stepping failed",
              "Note: gmin stepping completed", "Warning: gmin stepping failed",
              "Note: spice3 gmin stepping completed", "Warning: spice3 gmin stepping failed")
SOURCE_STARTED = "Note: Starting source stepping"
SOURCE_COMPLETED = "Note: Source stepping completed"
SOURCE_FAILED = "Warning: source stepping failed"
TRANSIENT_STARTED = "Note: Transient op started"
TRANSIENT_FINISHED = "Note: Transient op finished successfully"
TRANSIENT_FAILED = "Error: Transient op failed"
OPERATING_POINT_FAILED = "Error: The operating point could not be simulated successfully."
CIRCUIT = "Circuit: "
FINISHED = "Note: Simulation executed from .control section"

# signoff sim ends with the cells it kept as schematics, or with this when it kept none
SCHEMATIC = "Not a sign-off. Schematic of "
ALL_EXTRACTED = "Not a sign-off. Configured netlists;"
DRAWN = ("nmirror", "nbias", "pcore", "control")


def operating_points(text, where="log"):
    """Count the helpers that the operating points of one ngspice log needed.

    We return a dict with gmin (stepping runs), source and transient (each a started, ended
    well, ended badly triple) and failed (operating points given up). A log without its
    circuit line or its closing note, or with a source stepping or transient op that never
    ends, raises DataError.
    """
    lines = [line.strip() for line in text.splitlines()]
    if not any(line.startswith(CIRCUIT) for line in lines):
        raise DataError(f"{where}: no '{CIRCUIT.strip()}' line, not an ngspice log")
    counts = {"gmin": 0, "source": [0, 0, 0], "transient": [0, 0, 0], "failed": 0}
    open_helper = None
    for line in lines:
        if line in GMIN_STARTED:
            counts["gmin"] += 1
        elif line == SOURCE_STARTED or line == TRANSIENT_STARTED:
            if open_helper:
                raise DataError(f"{where}: {open_helper!r} has no end before {line!r}")
            open_helper = line
            counts["source" if line == SOURCE_STARTED else "transient"][0] += 1
        elif line in (SOURCE_COMPLETED, SOURCE_FAILED):
            if open_helper != SOURCE_STARTED:
                raise DataError(f"{where}: {line!r} without a start")
            counts["source"][1 if line == SOURCE_COMPLETED else 2] += 1
            open_helper = None
        elif line == TRANSIENT_FINISHED or line.startswith(TRANSIENT_FAILED):
            if open_helper != TRANSIENT_STARTED:
                raise DataError(f"{where}: {line!r} without a start")
            counts["transient"][1 if line == TRANSIENT_FINISHED else 2] += 1
            open_helper = None
        elif line == OPERATING_POINT_FAILED:
            counts["failed"] += 1
    if open_helper:
        raise DataError(f"{where}: {open_helper!r} never ends")
    if FINISHED not in lines:
        raise DataError(f"{where}: cut short, no {FINISHED!r}")
    return counts


def describe(counts):
    """Say in words how the operating points of one run were reached."""
    started, completed, failed = counts["source"]
    parts = []
    if counts["gmin"]:
        parts.append(f"gmin stepping {counts['gmin']}x")
    if started:
        parts.append(f"source stepping {started}x ({completed} completed, {failed} failed)")
    started, finished, failed = counts["transient"]
    if started:
        parts.append(f"TRANSIENT FALLBACK {started}x ({finished} finished, {failed} failed)")
    if counts["failed"]:
        parts.append(f"{counts['failed']} operating points given up")
    return ", ".join(parts) or "Newton alone"


def deck_printout(text, where="log"):
    """Return the temperature and supply that the deck printed as it saw them."""
    seen = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("temperature_c", "supply_v") and words[1] == "=":
            try:
                seen.setdefault(words[0], float(words[2]))
            except ValueError:
                raise DataError(f"{where}: {line.strip()!r} is not a number") from None
    missing = {"temperature_c", "supply_v"} - set(seen)
    if missing:
        raise DataError(f"{where}: the deck did not print {', '.join(sorted(missing))}")
    return seen["temperature_c"], seen["supply_v"]


def load_settings(path):
    """Read a configuration with every file it includes, the included first."""
    settings = tomllib.loads(Path(path).read_text())
    if "include" not in settings:
        return [settings]
    return load_settings(settings["include"]) + [settings]


def corners(config):
    return {corner["name"]: corner for settings in load_settings(config)
            for corner in settings.get("corner", [])}


def spec_rows(config):
    return {row["name"]: row for settings in load_settings(config)
            for row in settings.get("spec", [])}


def folder(bench, corner, supply):
    return OUT / f"{bench}.{corner}.{supply}"


def simulate(config, bench, corner, supply):
    """Run one bench at one crossing with signoff sim and keep what it printed."""
    out = folder(bench, corner, supply)
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--at",
               f"vdd={supply}", "-j", "1", "--out", str(out)]
    done = subprocess.run(command, capture_output=True, text=True)
    (out.parent / f"{out.name}.txt").write_text(done.stdout + done.stderr)
    return done.returncode, (done.stdout + done.stderr).splitlines()


def values(bench, corner, supply):
    path = folder(bench, corner, supply) / "spec" / "values.csv"
    if not path.is_file():
        return []
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def run_logs(bench, corner, supply):
    """The log of the bench's run at the crossing with no other setting. A row that sets a
    bench parameter runs the bench again in a folder of its own, which the record leaves to the
    runs' printout."""
    log = folder(bench, corner, supply) / "spec" / bench / f"{corner}_vdd_{supply}" / "run.log"
    if not log.is_file():
        raise DataError(f"{log}: no such file")
    return log


def schematic_cells(output, where="output"):
    """Return the cells that signoff sim says it simulated as schematics."""
    lines = [line for line in output if line.startswith((SCHEMATIC, ALL_EXTRACTED))]
    if len(lines) != 1:
        raise DataError(f"{where}: expected one line starting {SCHEMATIC!r} or "
                        f"{ALL_EXTRACTED!r}, found {len(lines)}")
    if lines[0].startswith(ALL_EXTRACTED):
        return set()
    cells = lines[0][len(SCHEMATIC):].split(";")[0]
    return {cell.strip() for cell in cells.split(",")}


def printed_rows(output):
    """Names of the rows that signoff sim reported, measured or not."""
    return {line.split()[1].rstrip(",") for line in output if line.startswith("row ")}


def room(row, value):
    """Distance to the nearer limit, as a share of that limit, or of half the window for a
    row with both limits, so that rows compare across units. Negative when missed."""
    if "min" in row and "max" in row:
        half = (row["max"] - row["min"]) / 2
        return min(value - row["min"], row["max"] - value) / half
    if "min" in row:
        return (value - row["min"]) / abs(row["min"])
    return (row["max"] - value) / abs(row["max"])


def held(row):
    """A row that the specification holds at every corner, so at every crossing too."""
    return "corners" not in row and not row.get("stretch")


def record(config, results):
    """Return the text of the record and the number of problems in it."""
    corner_of, rows = corners(config), spec_rows(config)
    problems = 0
    lines = [f"Written by make crossings with signoff sim of {config}, every block extracted "
             "from its layout. Do not edit.", "",
             "Each block's shortest bench, once at every crossing:", ""]
    width = max(len(block) for block, _, _ in BLOCKS)
    for block, bench, why in BLOCKS:
        lines.append(f"  {block:<{width}}  {bench:<10}  {why}")

    runs, worst, helped = [], {}, []
    for (bench, corner, supply), (status, output) in results.items():
        process = corner_of[corner]["process"]
        header = f"{bench} at {corner} ({process}), {supply} V"
        try:
            log = run_logs(bench, corner, supply)
            text = log.read_text()
            method = describe(operating_points(text, log))
            temperature, seen_supply = deck_printout(text, log)
            schematics = schematic_cells(output, f"{bench} at {corner}, {supply} V")
        except DataError as error:
            problems += 1
            worst[(corner, supply)] = (float("-inf"), bench, "not measured", "", bench)
            runs += ["", f"{header}: RUN UNREADABLE, {error}"] + [f"  {line}" for line in output]
            continue
        if (temperature != corner_of[corner]["temp"]
                or abs(seen_supply - float(supply)) > 1e-9):
            problems += 1
            method += f"; the deck saw {temperature:g} C and {seen_supply:g} V"
        plain = [cell for cell in DRAWN if cell in schematics]
        if plain:
            problems += 1
            netlist = f"{', '.join(plain).upper()} AS SCHEMATIC"
        else:
            netlist = "every block extracted"
        header += f", {temperature:g} C, {netlist}, exit {status}, operating points: {method}"
        if status != 0:
            problems += 1
        if "source stepping" in method or "TRANSIENT" in method:
            helped.append(f"  {bench} at {corner} ({process}), {supply} V, "
                          f"{temperature:g} C: {method}")
        runs += ["", header] + [f"  {line}" for line in output]
        found = [value for value in values(bench, corner, supply) if held(rows[value["row"]])]
        measured = {value["row"] for value in found if value["value"]}
        key = (corner, supply)
        for value in found:
            if value["value"]:
                gap = room(rows[value["row"]], float(value["value"]))
                if key not in worst or gap < worst[key][0]:
                    worst[key] = (gap, value["row"], value["value"], value["unit"], bench)
        for name in sorted(name for name in printed_rows(output) - measured
                           if held(rows[name])):
            worst[key] = (float("-inf"), name, "not measured", "", bench)

    stated = sorted(name for name, row in rows.items() if not held(row))
    lines += ["", "Worst row at each crossing, by its room to the nearer limit as a share of "
              "that limit (of half the window for a row with two limits):", ""]
    for corner, supply in CROSSINGS:
        entry = worst.get((corner, supply))
        where = (f"  {corner} ({corner_of[corner]['process']}), {supply} V, "
                 f"{corner_of[corner]['temp']:g} C: ")
        if entry is None:
            problems += 1
            lines.append(where + "NO ROW MEASURED")
            continue
        gap, name, value, unit, bench = entry
        verdict = "FAILED" if gap < 0 else f"{100 * gap:.1f}% room"
        lines.append(where + f"{name} {value} {unit}".rstrip() + f" ({bench}), {verdict}")
        if gap < 0:
            problems += 1
    lines += ["", "Rows that the specification states at named corners only, or as stretch "
              f"rows, are printed in the runs below and not judged here: {', '.join(stated)}.",
              "The blocks hold no kit resistor, capacitor or HBT, so the passives stay at their "
              "typical corner at sf and fs and no crossing of passives against transistors "
              "applies."]

    lines += ["", "Runs whose operating points needed source stepping or a transient:", ""]
    lines += helped or ["  none"]
    lines += ["", "Every run, with what signoff sim printed:"] + runs
    return "\n".join(lines) + "\n", problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dayexcite.crossings")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--record", type=Path, default=RECORD)
    arguments = parser.parse_args(argv)
    if not arguments.config.is_file():
        sys.exit(f"crossings: missing {arguments.config}")
    known = corners(arguments.config)
    unknown = sorted({corner for corner, _ in CROSSINGS} - set(known))
    if unknown:
        sys.exit(f"crossings: {arguments.config} has no corner {', '.join(unknown)}")

    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, corner, supply) for bench in BENCHES for corner, supply in CROSSINGS]
    with ThreadPoolExecutor(PARALLEL) as pool:
        done = list(pool.map(lambda job: simulate(arguments.config, *job), jobs))
    text, problems = record(arguments.config, dict(zip(jobs, done)))
    arguments.record.parent.mkdir(parents=True, exist_ok=True)
    partial = arguments.record.with_name(arguments.record.name + ".partial")
    partial.write_text(text)
    os.replace(partial, arguments.record)
    print(text, end="")
    if problems:
        sys.exit(f"crossings: {problems} problems, see {arguments.record}")


if __name__ == "__main__":
    main()
