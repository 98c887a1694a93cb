"""Results table of a signoff run, from the spec values it leaves behind."""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/dayexcite.toml")


def spec_rows(config=CONFIG):
    settings = tomllib.loads(config.read_text())
    rows = list(settings.get("spec", []))
    if "include" in settings:
        rows = tomllib.loads(Path(settings["include"]).read_text()).get("spec", []) + rows
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def room(row, value):
    """Distance to the nearer limit, as a fraction of that limit.

    A limit of zero has no scale, so its distance stays in the row's unit. Only values of one row
    are ever compared, so the two measures never meet.
    """
    gaps = []
    for key, sign in (("min", 1), ("max", -1)):
        if key in row:
            gap = sign*(value - row[key])
            gaps.append(gap/abs(row[key]) if row[key] else gap)
    return min(gaps)


def typical_text(values):
    if not values:
        return "not run"
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g} ({len(values)} samples)"


def read_values(paths):
    values = {}
    for path in paths:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                values.setdefault(record["row"], []).append(record)
    return values


def corner_of(record):
    """The corner of a value, whose place may add a sample or a bench setting: tt sample 3,
    tt pair=1."""
    return record["where"].split(",")[0].split(" ")[0]


def table(rows, values):
    lines = ["| Row | Limit | Unit | At tt | Worst | Corners | Netlist |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        records = values.get(row["name"], [])
        numbers = [(float(r["value"]), corner_of(r)) for r in records if r["value"]]
        typical = [value for value, corner in numbers if corner == "tt"]
        worst = min(numbers, key=lambda number: room(row, number[0]), default=None)
        corners = sorted({corner for _, corner in numbers}, key=CORNER_ORDER.index)
        netlists = sorted({r["netlist"] for r in records if r["netlist"]})
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append("| " + " | ".join([
            name,
            limit_text(row),
            row.get("unit", ""),
            typical_text(typical),
            f"{worst[0]:.4g} ({worst[1]})" if worst else "not measured",
            ", ".join(corners) or "none",
            ", ".join(netlists) or "none",
        ]) + " |")
    return "\n".join(lines)


CORNER_ORDER = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dayexcite.results")
    parser.add_argument("values", nargs="+", type=Path, help="values.csv files of signoff runs")
    parser.add_argument("--config", type=Path, default=CONFIG, help="signoff configuration whose rows are listed")
    arguments = parser.parse_args(argv)
    missing = [str(path) for path in arguments.values if not path.is_file()]
    if missing:
        sys.exit(f"results: missing {', '.join(missing)}")
    print(table(spec_rows(arguments.config), read_values(arguments.values)))


if __name__ == "__main__":
    main()
