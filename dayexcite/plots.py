"""Typical curves of the datasheet, drawn from the run folders of the record targets."""
import argparse
import re
import sys
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .data import DataError, read_meta, read_table  # noqa: E402
from .measure import final_value, settle_time  # noqa: E402
from .model import Parameters, current_noise  # noqa: E402
from .results import CORNER_ORDER  # noqa: E402

RUNS = Path("build/signoff")
DOC = Path("doc")
SAMPLES = 200
WIDTH, HEIGHT, DPI = 8.0, 5.0, 100
RANGES = ("low", "high")
BLOCKS = ("nmirror", "nbias", "pcore", "control")


@dataclass(frozen=True)
class Plot:
    png: str
    folder: str
    target: str
    footnote: str


PLOTS = {
    "compliance": Plot(
        "compliance.png", "dayexcite.sim.compliance/spec/compliance", "make compliance",
        "From make compliance, signoff sim compliance at every corner, {netlist}."),
    "range": Plot(
        "range.png", "dayexcite.sim.settle/spec/settle/tt", "make range",
        "From make range, signoff sim settle at tt, {netlist}."),
    "noise": Plot(
        "noise.png", "dayexcite.sim.model/spec/model/tt", "make model",
        "From make model, its .noise run at tt, {netlist}. Dashed lines are the fit."),
    "match": Plot(
        "match.png", "dayexcite.sim.match/spec/match", "make match",
        f"From make match, signoff sim match --schematic, {SAMPLES} samples at tt, {{netlist}}."),
}

PNG_NOTE = "Written by make plots with python3 -m dayexcite.plots. Do not edit."


# run folders

@contextmanager
def reading(path):
    """Name path in any ValueError raised inside, unless the message names it already."""
    try:
        yield
    except ValueError as error:
        if str(path) in str(error):
            raise
        raise DataError(f"{path}: {error}") from None


def run_folder(folder):
    if not folder.is_dir():
        raise DataError(f"{folder}: no run folder")
    return folder


def netlist(folders):
    """Return how the runs in folders simulated the blocks, which all of them must share.

    signoff heads each cell of a run's cells.spice with a comment line, and adds
    "extracted by Magic" to a cell that it extracted from the layout, or "extracted by the
    project" to one whose extracted netlist the project wrote, followed by that netlist's own
    title line.
    """
    kinds = set()
    for folder in folders:
        path = folder / "cells.spice"
        if not path.is_file():
            raise DataError(f"{path}: no such file")
        text = path.read_text()
        drawn = []
        for block in BLOCKS:
            heads = [line.strip() for line in text.splitlines()
                     if re.match(rf"\* {block}\b", line)]
            if heads in ([f"* {block}, extracted by Magic"],
                         [f"* {block}, extracted by the project", f"* {block}"]):
                drawn.append(block)
            elif heads != [f"* {block}"]:
                raise DataError(f"{path}: no single {block} cell, extracted or schematic")
        if len(drawn) == len(BLOCKS):
            kinds.add("every block extracted from its layout")
        elif not drawn:
            kinds.add("schematic")
        else:
            kinds.add(f"{', '.join(drawn)} extracted from the layout, the other blocks schematic")
    if len(kinds) != 1:
        raise DataError(f"{folders[0].parent}: the runs differ in their netlists")
    return kinds.pop()


def sweep(path, scale):
    """Return the scale and columns of a table whose scale must be named scale."""
    table = read_table(path)
    if table.scale != scale:
        raise DataError(f"{path}: scale is {table.scale!r}, expected {scale!r}")
    for name, values in table.items():
        if np.iscomplexobj(values):
            raise DataError(f"{path}: column {name!r} is complex")
    return table


# compliance

@dataclass
class Corner:
    supply: float
    window: tuple
    deviation: dict     # range: (volts, % of the range value)


def load_compliance(folder):
    run_folder(folder)
    corners = {}
    for name in CORNER_ORDER:
        run = run_folder(folder / name)
        meta = read_meta(run / "compliance.meta")
        window = (meta.number("window_low"), meta.number("window_top"))
        deviation = {}
        for range_name in RANGES:
            path = run / f"compliance_{range_name}.dat"
            table = sweep(path, "v-sweep")
            volts, current = table["v-sweep"], table["iout"]
            nominal = meta.number(f"nominal_{range_name}")
            if nominal <= 0:
                raise DataError(f"{meta.path}: nominal_{range_name} is not positive")
            if not (volts[0] <= window[0] and volts[-1] >= window[1]
                    and np.all(np.diff(volts) > 0)):
                raise DataError(f"{path}: sweep {volts[0]:g} .. {volts[-1]:g} V does not "
                                f"rise through the window {window[0]:g} .. {window[1]:g} V")
            deviation[range_name] = (volts, (current / nominal - 1) * 100)
        corners[name] = Corner(meta.number("supply"), window, deviation)
    return corners, netlist([folder / name for name in CORNER_ORDER])


def draw_compliance(corners, footnote):
    figure, axes = plt.subplots(1, 2, sharey=True)
    common = (max(c.window[0] for c in corners.values()),
              min(c.window[1] for c in corners.values()))
    inside = np.concatenate([
        d[(v >= c.window[0]) & (v <= c.window[1])]
        for c in corners.values() for v, d in c.deviation.values()])
    # The knee beyond the window drops to -100 %, so the axis follows the window.
    reach = max(0.3, 1.5 * np.max(np.abs(inside)))
    for ax, range_name, value in zip(axes, RANGES, ("20 uA", "200 uA")):
        ax.axvspan(*common, color="0.92", label="compliance window, all corners")
        for name, corner in corners.items():
            volts, deviation = corner.deviation[range_name]
            line, = ax.plot(volts, deviation, linewidth=1.2,
                            label=f"{name}, {corner.supply:g} V")
            ax.axvline(corner.window[1], color=line.get_color(), linestyle=":",
                       linewidth=0.8)
        ax.set_ylim(-reach, reach)
        ax.set_xlim(0, max(c.supply for c in corners.values()))
        ax.set_title(f"range {range_name}, {value}")
        ax.set_xlabel("output voltage (V)")
    axes[0].set_ylabel("deviation from the range value (%)")
    axes[1].legend(loc="lower left", fontsize=7)
    axes[0].text(0.02, 0.97, "dotted lines: window top, vdd - 0.8 V", fontsize=7,
                 transform=axes[0].transAxes, va="top")
    return finish(figure, footnote)


# range change

@dataclass
class Step:
    time: np.ndarray    # s after the edge
    vout: np.ndarray
    final: float
    band: float         # V either side of final
    settle: float       # s


def load_range(folder):
    run_folder(folder)
    meta = read_meta(folder / "settle.meta")
    path = folder / "settle.dat"
    table = sweep(path, "time")
    time, vout = table["time"], table["vout"]
    band, window = meta.number("band"), meta.number("window")
    rows = meta.rows("segment", (str, float, float, float))
    if sorted(name for name, *_ in rows) != ["down", "up"]:
        raise DataError(f"{meta.path}: expected one segment up and one segment down")
    segments = {name: rest for name, *rest in rows}
    steps = {}
    with reading(path):
        for name in ("up", "down"):
            start, stop, nominal = segments[name]
            arguments = (time, vout, start, stop, nominal, band, window)
            settle = settle_time(*arguments)
            shown = (time >= start - 1e-6) & (time <= stop)
            steps[name] = Step(time[shown] - start, vout[shown], final_value(*arguments),
                               band * abs(nominal), settle)
    return steps, netlist([folder])


def draw_range(steps, footnote):
    figure, axes = plt.subplots(2, 2, sharex=True)
    shown = max(10e-6, 2 * max(step.settle for step in steps.values()))
    for column, (name, title) in enumerate((("up", "range low to high"),
                                            ("down", "range high to low"))):
        step = steps[name]
        microseconds = step.time * 1e6
        top, bottom = axes[0, column], axes[1, column]
        top.plot(microseconds, step.vout, color="C0", linewidth=1.2)
        top.set_title(f"{title}, settled after {step.settle * 1e6:.2f} us")
        bottom.axhspan(-step.band * 1e3, step.band * 1e3, color="0.88",
                       label=f"settle band, +-{step.band * 1e3:g} mV")
        bottom.plot(microseconds, (step.vout - step.final) * 1e3, color="C0", linewidth=1.2)
        for ax in (top, bottom):
            ax.axvline(step.settle * 1e6, color="C3", linestyle="--", linewidth=0.8)
        bottom.set_ylim(-5 * step.band * 1e3, 5 * step.band * 1e3)
        bottom.set_xlabel("time after the range edge (us)")
        bottom.legend(loc="upper right", fontsize=7)
    axes[0, 0].set_xlim(-1, shown * 1e6)
    axes[0, 0].set_ylabel("load voltage (V)")
    axes[1, 0].set_ylabel("from final value (mV)")
    return finish(figure, footnote)


# noise

def load_noise(folder):
    run_folder(folder)
    model_path = folder / "model.json"
    with reading(model_path):
        model = Parameters.load(model_path)
        fits = {}
        for range_name in RANGES:
            if range_name not in model.noise:
                raise DataError(f"{model_path}: no noise fit of range {range_name}")
            fits[range_name] = model.noise[range_name]
    spectra = {}
    for range_name in RANGES:
        path = folder / f"noise_{range_name}.dat"
        table = sweep(path, "frequency")
        frequency, density = table["frequency"], table["onoise_spectrum"]
        if not (frequency[0] > 0 and np.all(np.diff(frequency) > 0) and np.all(density > 0)):
            raise DataError(f"{path}: frequencies must rise from above zero and densities "
                            "be positive")
        fitted = np.sqrt(current_noise(model, range_name, frequency))
        spectra[range_name] = (frequency, density, fitted, fits[range_name])
    return spectra, netlist([folder])


def draw_noise(spectra, footnote):
    figure, ax = plt.subplots()
    for color, (range_name, (frequency, density, fitted, fit)) in zip(
            ("C0", "C1"), spectra.items()):
        ax.loglog(frequency, density * 1e12, color=color, linewidth=1.2,
                  label=f"range {range_name}, simulated")
        corner = ((fit["flicker"] / fit["white"]) ** (1 / fit["exponent"]) if fit["white"] > 0
                  else float("inf"))
        ax.loglog(frequency, fitted * 1e12, color=color, linestyle="--", linewidth=1.0,
                  label=f"range {range_name}, fit: white {np.sqrt(fit['white']) * 1e12:.3g} "
                        f"pA/rtHz, alpha {fit['exponent']:.3g}, corner {corner:.3g} Hz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output current noise (pA/rtHz)")
    ax.set_title("output current noise at tt")
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=7)
    return finish(figure, footnote)


# mismatch

MATCH_FIGURES = {"iout_low_ua": ("low range output", "uA"),
                 "iout_high_ua": ("high range output", "uA"),
                 "ratio": ("high over low", "")}


def read_log(path, names):
    """Return the value of each of names, printed once as "name = number" in a run log."""
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    found = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("Error"):
            raise DataError(f"{path}:{n}: the sample was voided ({line.strip()})")
        match = re.match(r"(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise DataError(f"{path}:{n}: {match[1]} printed twice")
        try:
            value = float(match[2])
        except ValueError:
            value = float("nan")
        if not np.isfinite(value):
            raise DataError(f"{path}:{n}: {match[2]!r} is not a finite number")
        found[match[1]] = value
    for name in names:
        if name not in found:
            raise DataError(f"{path}: no line '{name} = number'")
    return found


def load_match(folder):
    run_folder(folder)
    expected = [f"tt_sample_{n}" for n in range(1, SAMPLES + 1)]
    present = {path.name for path in folder.iterdir() if path.is_dir()}
    missing = [name for name in expected if name not in present]
    extra = sorted(present - set(expected))
    if missing or extra:
        found = [f"{len(names)} {what} ({' '.join(names[:3])}{' ...' * (len(names) > 3)})"
                 for names, what in ((missing, "missing"), (extra, "more")) if names]
        raise DataError(f"{folder}: expected the {SAMPLES} samples tt_sample_1 .. "
                        f"tt_sample_{SAMPLES}, {', '.join(found)}")
    logs = [read_log(folder / name / "run.log", MATCH_FIGURES) for name in expected]
    values = {name: np.array([log[name] for log in logs]) for name in MATCH_FIGURES}
    return values, netlist([folder / name for name in expected])


def draw_match(values, footnote):
    figure, axes = plt.subplots(1, len(values))
    for ax, (name, samples) in zip(axes, values.items()):
        label, unit = MATCH_FIGURES[name]
        ax.hist(samples, bins=20, color="C0", edgecolor="white", linewidth=0.5)
        ax.set_xlabel(f"{label} ({unit})" if unit else label)
        ax.text(0.03, 0.97, f"mean {np.mean(samples):.4g} {unit}\n"
                            f"sigma {np.std(samples, ddof=1):#.3g} {unit}\n"
                            f"{len(samples)} samples",
                fontsize=7, transform=ax.transAxes, va="top")
        ax.tick_params(axis="x", labelrotation=30)
    axes[0].set_ylabel("samples")
    figure.suptitle("mismatch at tt, output at 1.0 V")
    return finish(figure, footnote)


# figures

LOAD = {"compliance": load_compliance, "range": load_range, "noise": load_noise,
        "match": load_match}
DRAW = {"compliance": draw_compliance, "range": draw_range, "noise": draw_noise,
        "match": draw_match}


def style():
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.linewidth": 0.3,
                         "figure.figsize": (WIDTH, HEIGHT), "figure.dpi": DPI})


def finish(figure, footnote):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.01, 0.01, footnote, fontsize=6.5, color="0.35")
    return figure


def fail(reason):
    print(f"plots: {' '.join(str(reason).split())}", file=sys.stderr)
    sys.exit(1)


def main(argv=None):
    """Draw each plot named, or all of them, once every one has read its run."""
    parser = argparse.ArgumentParser(prog="python3 -m dayexcite.plots",
                                     description=__doc__.strip())
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=" | ".join(PLOTS))
    parser.add_argument("--runs", type=Path, default=RUNS, help=f"default: {RUNS}")
    parser.add_argument("--doc", type=Path, default=DOC, help=f"default: {DOC}")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {unknown[0]!r} (known: {', '.join(PLOTS)})")
    names = args.plots or list(PLOTS)
    if not args.doc.is_dir():
        fail(f"{args.doc}: no such folder")

    # Every run is read before any figure is drawn, so a failure leaves no plot half made.
    loaded = {}
    for name in names:
        plot = PLOTS[name]
        try:
            loaded[name] = LOAD[name](args.runs / plot.folder)
        except (ValueError, OSError) as error:
            fail(f"{error} (made by {plot.target})")

    style()
    for name in names:
        plot = PLOTS[name]
        data, kind = loaded[name]
        footnote = plot.footnote.format(netlist=kind)
        figure = DRAW[name](data, footnote)
        figure.savefig(args.doc / plot.png, dpi=DPI,
                       metadata={"Software": None, "Description": PNG_NOTE,
                                 "Source": footnote})
        plt.close(figure)
        print(f"{args.doc / plot.png}")


if __name__ == "__main__":
    main()
