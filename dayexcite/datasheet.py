"""Electrical characteristics of the datasheet, from the sign-off run and the committed records."""
import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import simpson

from .data import DataError
from .model import ModelError, Parameters, current_noise

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
RUN = Path("build/signoff/dayexcite")
CORE_RUN = Path("build/signoff/pcore")
RECORDS = Path("results")
OUTPUT = Path("doc/electrical.rst")
NOISE_BAND = (0.1, 10.0)

FIGURE = re.compile(r"(\w+)\s*=\s*(\S+)\s*$")
RECORD = re.compile(r"(\w+) (\w+)( mismatch)?: (.+)$")
SPREAD = re.compile(r"(\S+)\.\.(\S+)\(sigma (\S+)\)$")

# name, how it ran, netlist
RUNS = {
    "sign-off": ("`signoff run signoff/dayexcite.toml` as `make check` and CI make it",
                 "every block extracted from its layout, the wiring between them from the assembly's extraction"),
    "match": ("`make match`, 200 samples at tt, results/match.txt", "schematic"),
    "model": ("`make model`, results/model.txt, and the model's noise fit integrated here",
              "model fitted to block simulations with every block extracted"),
    "array": ("`signoff run signoff/pcore.toml` as `make check` and CI make it",
              "extracted layout of pcore alone"),
}


@dataclass(frozen=True)
class Line:
    parameter: str
    conditions: str
    unit: str
    run: str
    figure: str
    spread: str = "corners"     # corners, typical, samples, sigma, area or band
    setting: str = ""           # a parameter the row sets, as in the run folders' names: pair_1


LINES = [
    Line("Output current, low range", "out at 1.0 V into 10 kOhm, code 0", "uA", "sign-off",
         "function.iout_low_ua"),
    Line("Output current, high range", "out at 1.0 V into 10 kOhm, code 0", "uA", "sign-off",
         "function.iout_high_ua"),
    Line("Range ratio", "out at 1.0 V", "", "sign-off", "compliance.ratio"),
    Line("Flatness, low range", "out from 0.1 V to vdd - 0.8 V, spread in % of 20 uA", "%",
         "sign-off", "compliance.span_low_pct"),
    Line("Flatness, high range", "as above, in % of 200 uA", "%", "sign-off",
         "compliance.span_high_pct"),
    Line("Headroom of the output stack, low range",
         "vdd less the highest output voltage within 0.1% of the 1.0 V value", "V", "sign-off",
         "compliance.headroom_low_v"),
    Line("Headroom of the output stack, high range", "as above", "V", "sign-off",
         "compliance.headroom_high_v"),
    Line("Output resistance, low range", "out at 1.0 V", "GOhm", "sign-off",
         "rout.rout_low_gohm", "typical"),
    Line("Off current", "pd high", "nA", "sign-off", "function.iout_off_na"),
    Line("Supply current beyond the output, low range", "code 0", "uA", "sign-off",
         "function.overhead_low_ua"),
    Line("Supply current beyond the output, high range", "code 0", "uA", "sign-off",
         "function.overhead_high_ua"),
    Line("Output current noise, low range", "1 kHz", "pA/rtHz", "sign-off", "noise.in_1k_pa",
         "typical"),
    Line("Output current noise, low range", "0.1 Hz to 10 Hz, rms", "nA", "model", "low",
         "band"),
    Line("Output current noise, high range", "0.1 Hz to 10 Hz, rms", "nA", "model", "high",
         "band"),
    Line("Range change settling, low to high", "into 10 kOhm parallel to 50 pF, to 0.1%", "us",
         "sign-off", "settle.up_us"),
    Line("Range change settling, high to low", "as above", "us", "sign-off", "settle.down_us"),
    Line("Start-up time",
         "supply ramp, late reference or power-down release, slowest of the three", "us",
         "sign-off", "startup.start_us"),
    Line("Phase margin of the diode loops", "both loops, both ranges", "deg", "sign-off",
         "stability.pm_deg"),
    Line("Supply sensitivity", "out at 1.0 V, vdd from 3.5 V to 3.6 V", "ppm/V", "sign-off",
         "supply.supply_out_1v0_top_ppm"),
    Line("Supply sensitivity", "out at 1.0 V, vdd from 3.0 V to 3.1 V", "ppm/V", "sign-off",
         "supply.supply_out_1v0_bottom_ppm"),
    Line("Supply sensitivity", "out at 0.2 V, vdd from 3.5 V to 3.6 V", "ppm/V", "sign-off",
         "supply.supply_out_0v2_top_ppm"),
    Line("Overshoot on power-down release, high range",
         "pin current into 10 kOhm parallel to 50 pF, in % of its final value", "%", "sign-off",
         "release.iout_overshoot_high_pct"),
    Line("Overshoot on power-down release, low range", "as above", "%", "sign-off",
         "release.iout_overshoot_low_pct"),
    Line("Margin of the release detector", "vcn when live less vcn where the pg pull-up lets go",
         "V", "sign-off", "release.vcn_margin_v"),
    Line("Output current sigma, low range", "30 fixed-seed samples at tt, code 0", "uA",
         "sign-off", "match.iout_low_ua", "sigma"),
    Line("Output current sigma, low range", "200 fixed-seed samples at tt, code 0", "uA",
         "match", "match.iout_low_ua", "sigma"),
    Line("Output current sigma, high range", "200 fixed-seed samples at tt, code 0", "uA",
         "match", "match.iout_high_ua", "sigma"),
    Line("Range ratio sigma", "200 fixed-seed samples at tt", "", "match", "match.ratio",
         "sigma"),
    Line("Trim step, smallest", "one code, low range at 1.0 V, in % of 20 uA", "%", "sign-off",
         "trim.step_min_pct"),
    Line("Trim step, largest", "as above", "%", "sign-off", "trim.step_max_pct"),
    Line("Trim range below code 0", "code -32, in % of the code-0 output", "%", "sign-off",
         "trim.range_down_pct"),
    Line("Trim range above code 0", "code 31, as above", "%", "sign-off", "trim.range_up_pct"),
    Line("Trim code", "nearest 20 uA at 27 C and 3.3 V, 30 fixed-seed samples at tt", "",
         "sign-off", "trim.trim_code", "samples"),
    Line("Trimmed error, low range", "that code at 27 C and 3.3 V, in % of 20 uA", "%",
         "sign-off", "trim.residual_pct", "samples"),
    Line("Trimmed error, high range", "the same code, in % of 200 uA", "%", "sign-off",
         "trim.residual_high_pct", "samples"),
    Line("Drift of a trimmed part", "-40 C to 125 C and 3.0 V to 3.6 V, from its trimmed value",
         "%", "sign-off", "trim.drift_pct", "samples"),
    Line("Drift added by the trim", "the trimmed drift less the same sample's drift at code 0",
         "%", "sign-off", "trim.added_drift_pct", "samples"),
    Line("Trim step of the model", "per code, from the NMOS stage at code 16", "%", "sign-off",
         "model.trim_step_pct"),
    Line("Model against transistors, low range",
         "largest difference over the window, in % of 20 uA", "%", "sign-off",
         "model.agree_low_pct"),
    Line("Model against transistors, high range", "as above, in % of 200 uA", "%", "sign-off",
         "model.agree_high_pct"),
    Line("Area of the drawn array pcore", "with its dummy ring, both bias diodes and "
         "the substrate ring", "um2", "array", "pcore", "area"),
    Line("Second output current, low range", "enb high, swap low, both pins at 1.0 V", "uA",
         "sign-off", "dual.iout_b_low_ua"),
    Line("Second output current, high range", "as above", "uA", "sign-off",
         "dual.iout_b_high_ua"),
    Line("Difference of the outputs, low range", "out less outb without mismatch, the larger of "
         "both swap states, in % of 20 uA", "%", "sign-off", "dual.difference_low_pct"),
    Line("Difference of the outputs, high range", "as above, in % of 200 uA", "%", "sign-off",
         "dual.difference_high_pct"),
    Line("Difference of the outputs, sigma, low range", "30 fixed-seed samples at tt, swap low",
         "uA", "sign-off", "dual.difference_low_ua", "sigma"),
    Line("Difference of the outputs, sigma, high range", "as above", "uA", "sign-off",
         "dual.difference_high_ua", "sigma"),
    Line("Mismatch left by rotation, low range", "mean of out less outb over both swap states, "
         "30 samples at tt, in % of 20 uA", "%", "sign-off", "dual.rotated_low_pct", "samples"),
    Line("Mismatch left by rotation, high range", "as above, in % of 200 uA", "%", "sign-off",
         "dual.rotated_high_pct", "samples"),
    Line("Flatness of outb, low range", "enb high, out at 1.0 V, spread in % of 20 uA", "%",
         "sign-off", "window.span_b_low_pct"),
    Line("Flatness of outb, high range", "as above, in % of 200 uA", "%", "sign-off",
         "window.span_b_high_pct"),
    Line("Change of out while outb crosses the window", "enb high, the larger of both ranges, "
         "in % of the range value", "%", "sign-off", "window.crosstalk_pct"),
    Line("Current from outb with enb low", "into 10 kOhm, both ranges and swap states", "nA",
         "sign-off", "dual_off.iout_b_off_na"),
    Line("Swap settling", "both pins into 10 kOhm parallel to 50 pF, to 0.1%, both edges and "
         "ranges", "us", "sign-off", "swap.swap_us"),
    Line("Pin current overshoot at a swap", "as above, in % of the final value", "%", "sign-off",
         "swap.overshoot_pct"),
    Line("Supply current beyond both outputs, low range", "enb high, code 0", "uA", "sign-off",
         "function.overhead_low_ua", "typical", "pair_1"),
    Line("Supply current beyond both outputs, high range", "enb high, code 0", "uA", "sign-off",
         "function.overhead_high_ua", "typical", "pair_1"),
    Line("Current noise of outb, low range", "1 kHz, enb high", "pA/rtHz", "sign-off",
         "noise.in_1k_pa", "typical", "pair_1"),
    Line("Phase margin of the diode loops with enb high", "both loops, both ranges", "deg",
         "sign-off", "stability.pm_deg", "corners", "pair_1"),
]


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise DataError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{where}: {word!r} is not a finite number")
    return value


# sign-off run

def log_figures(folder):
    """Figures printed as "name = number" in a run's run.log and, where it ran, post.log."""
    # a command bench prints into command.log, a deck into run.log and its post into post.log
    first = folder / "command.log" if (folder / "command.log").exists() else folder / "run.log"
    logs = [first] + ([folder / "post.log"] if (folder / "post.log").exists() else [])
    if not logs[0].is_file():
        raise DataError(f"{logs[0]}: no such file")
    figures = {}
    for log in logs:
        for n, line in enumerate(log.read_text().splitlines(), 1):
            if line.startswith("Error"):
                raise DataError(f"{log}:{n}: the run was voided ({line.strip()})")
            match = FIGURE.match(line)
            if not match:
                continue
            value = number(match[2], f"{log}:{n}")
            if figures.get(match[1], value) != value:
                raise DataError(f"{log}:{n}: {match[1]} printed twice with other values")
            figures[match[1]] = value
    return figures


def run_figure(run, figure, folders):
    """The figure in each of a bench's run folders, keyed by folder name."""
    bench, name = figure.split(".")
    values = {}
    for folder_name in folders:
        figures = log_figures(run / "spec" / bench / folder_name)
        if name not in figures:
            raise DataError(f"{run / 'spec' / bench / folder_name}: no line '{name} = number'")
        values[folder_name] = figures[name]
    return values


def sample_folders(run, bench):
    folder = run / "spec" / bench
    names = sorted((path.name for path in folder.glob("tt_sample_*") if path.is_dir()),
                   key=lambda name: int(name.rsplit("_", 1)[1]))
    if not names:
        raise DataError(f"{folder}: no mismatch samples")
    return names


def live_samples(run, bench):
    """The sample folders whose run gave figures, and how many samples were voided."""
    names = sample_folders(run, bench)
    live = []
    for name in names:
        try:
            log_figures(run / "spec" / bench / name)
        except DataError as error:
            if "the run was voided" not in str(error):
                raise
            continue
        live.append(name)
    if not live:
        raise DataError(f"{run / 'spec' / bench}: every mismatch sample was voided")
    return live, len(names) - len(live)


# records

def record_lines(path):
    """Each corner's figures in a record, from the lines "bench corner: name=value, ..."."""
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        match = RECORD.match(line)
        if not match or "=" not in match[4]:
            continue
        key = (match[1], match[2] + (" mismatch" if match[3] else ""))
        if key in lines:
            raise DataError(f"{path}:{n}: {' '.join(key)} given twice")
        figures = {}
        for item in match[4].split(", "):
            name, _, value = item.partition("=")
            if not value:
                raise DataError(f"{path}:{n}: {item!r} is not name=value")
            figures[name] = value
        lines[key] = figures
    return lines


def record_sigma(path, figure):
    bench, name = figure.split(".")
    figures = record_lines(path).get((bench, "tt mismatch"))
    if figures is None:
        raise DataError(f"{path}: no line '{bench} tt mismatch: ...'")
    if name not in figures:
        raise DataError(f"{path}: no {name} in the mismatch line")
    match = SPREAD.match(figures[name])
    if not match:
        raise DataError(f"{path}: {name}={figures[name]} is not 'low..high(sigma s)'")
    return number(match[3], f"{path}: {name}")


def model_parameters(path):
    """Each corner's fitted parameters, from the lines "parameters corner: {json}"."""
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    parameters = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("parameters "):
            continue
        corner, _, text = line[len("parameters "):].partition(": ")
        try:
            values = json.loads(text)
            fitted = Parameters(**values)
            fitted.window = tuple(fitted.window)
            fitted.check()
        except (json.JSONDecodeError, TypeError, ModelError) as error:
            raise DataError(f"{path}:{n}: not a parameter line ({error})") from None
        if fitted.corner != corner:
            raise DataError(f"{path}:{n}: line of {corner} holds corner {fitted.corner}")
        parameters[corner] = fitted
    return parameters


def band_noise(parameters, range_name):
    """rms output current noise in NOISE_BAND, in nA, from the model's noise fit."""
    frequency = np.geomspace(*NOISE_BAND, 2001)
    density = current_noise(parameters, range_name, frequency)
    return math.sqrt(simpson(density, x=frequency)) * 1e9


def area(core_run, cell):
    path = core_run / "report.json"
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    try:
        figures = json.loads(path.read_text())["figures"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise DataError(f"{path}: no figures") from None
    key = f"{cell}.area_um2"
    if key not in figures:
        raise DataError(f"{path}: no figure {key}")
    return number(figures[key], f"{path}: {key}")


# table

def spread_of(line, run, core_run, records):
    """Min, typ and max of a line, None where the line has none."""
    suffix = f"_{line.setting}" if line.setting else ""
    if line.spread == "corners":
        values = run_figure(run, line.figure, [corner + suffix for corner in CORNERS])
        return min(values.values()), values["tt" + suffix], max(values.values())
    if line.spread == "typical":
        return None, run_figure(run, line.figure, ["tt" + suffix])["tt" + suffix], None
    if line.spread == "samples":
        values = run_figure(run, line.figure, live_samples(run, line.figure.split(".")[0])[0])
        return min(values.values()), None, max(values.values())
    if line.spread == "sigma" and line.run == "sign-off":
        values = list(run_figure(run, line.figure,
                                 live_samples(run, line.figure.split(".")[0])[0]).values())
        if len(values) < 2:
            raise DataError(f"{line.figure}: a sigma needs two samples")
        return None, float(np.std(values, ddof=1)), None
    if line.spread == "sigma":
        return None, record_sigma(records / f"{line.run}.txt", line.figure), None
    if line.spread == "band":
        parameters = model_parameters(records / "model.txt")
        missing = [corner for corner in CORNERS if corner not in parameters]
        if missing:
            raise DataError(f"{records / 'model.txt'}: no parameters of {', '.join(missing)}")
        values = {corner: band_noise(parameters[corner], line.figure) for corner in CORNERS}
        return min(values.values()), values["tt"], max(values.values())
    if line.spread == "area":
        return None, area(core_run, line.figure), None
    raise DataError(f"{line.parameter}: unknown spread {line.spread!r}")


def text(value):
    if value is None:
        return ""
    if value != 0 and abs(value) < 1e-3:
        return f"{value:.2g}"
    return f"{value:.4g}"


def rst_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines


def electrical(run, core_run, records, lines=LINES):
    used = []
    rows = []
    for line in lines:
        low, typical, high = spread_of(line, run, core_run, records)
        conditions = line.conditions
        # A voided sample is left out of the line and counted in its conditions.
        if line.run == "sign-off" and line.spread in ("samples", "sigma"):
            live, voided = live_samples(run, line.figure.split(".")[0])
            if voided:
                conditions += (f", {voided} of {len(live) + voided} samples voided "
                               "(signoff/pending)")
        rows.append([line.parameter, conditions, text(low), text(typical), text(high),
                     line.unit, line.run])
        if line.run not in used:
            used.append(line.run)
    runs = [[name, *RUNS[name]] for name in used]
    out = [".. Generated by make datasheet (python3 -m dayexcite.datasheet) from the sign-off "
           "run and the records in results/. Do not edit.", ""]
    out += rst_table("Runs", ["Name", "Run", "Netlist"], runs)
    out.append("")
    out += rst_table("", ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Run"], rows,
                     [30, 26, 8, 8, 8, 10, 10])
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dayexcite.datasheet")
    parser.add_argument("--run", type=Path, default=RUN, help="folder of the sign-off run")
    parser.add_argument("--core-run", type=Path, default=CORE_RUN,
                        help="folder of pcore's sign-off run")
    parser.add_argument("--records", type=Path, default=RECORDS, help="folder of the records")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    try:
        table = electrical(arguments.run, arguments.core_run, arguments.records)
    except DataError as error:
        sys.exit(f"datasheet: {error}")
    arguments.output.write_text(table)


if __name__ == "__main__":
    main()
