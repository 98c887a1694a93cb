"""Made-up run folders that tests/test_plots.py writes into its temporary folder and draws from."""
import json
from pathlib import Path

import numpy as np

# supply, and the in-window offset and slope of the output in % and %/V
CORNERS = {
    "tt": (3.3, -0.06, -0.004),
    "slow_cold": (3.0, -0.09, -0.002),
    "slow_hot": (3.0, -0.04, -0.010),
    "fast_cold": (3.6, -0.05, -0.030),
    "fast_hot": (3.6, 0.01, -0.025),
}
NOMINAL = {"low": 20e-6, "high": 200e-6}

NOISE = {"low": {"white": 1.4e-22, "flicker": 3.0e-21, "exponent": 1.1},
         "high": {"white": 1.4e-21, "flicker": 2.5e-19, "exponent": 1.1}}


def table(columns):
    """Text of an ngspice wrdata table with wr_singlescale, wr_vecnames and numdgt=8, the
    scale first."""
    lines = [" ".join(f"{name:<15}" for name in columns)]
    lines += [" ".join(f"{x: .8e}" for x in row) for row in zip(*columns.values())]
    return "".join(f" {line}\n" for line in lines)


def cells(bench, extracted):
    lines = [f"* The cells of bench {bench}"]
    for block, ports in (("nmirror", "iref ng vcn pgd vcp feed vss"), ("nbias", "vcn feed iref vdd vss"),
                         ("pcore", "vdd pgd pg pgh vcp out"), ("control", "range pd vdd vss")):
        # signoff heads a netlist that the project extracted with its own title line after it
        heads = [f"* {block}, extracted by the project", f"* {block}"] if extracted else [f"* {block}"]
        lines += heads + [f".subckt {block} {ports}", f".ends {block}"]
    return "\n".join(lines + [""])


def compliance(folder):
    for corner, (supply, offset, slope) in CORNERS.items():
        run = folder / "dayexcite.sim.compliance/spec/compliance" / corner
        run.mkdir(parents=True, exist_ok=True)
        volts = np.round(np.arange(0.1, supply - 0.2 + 1e-9, 0.05), 3)
        for range_name, nominal in NOMINAL.items():
            knee = 1 - np.exp((volts - (supply - 0.35)) / 0.04)
            current = nominal * (1 + (offset + slope * (volts - 1)) / 100) * knee
            (run / f"compliance_{range_name}.dat").write_text(table({"v-sweep": volts,
                                                                    "iout": current}))
        (run / "compliance.meta").write_text(
            f"supply {supply}\nnominal_low 20e-6\nnominal_high 200e-6\nwindow_low 0.1\n"
            f"window_top {supply - 0.8:.6g}\nreference_voltage 1.0\ntolerance 1e-3\n")
        (run / "cells.spice").write_text(cells("compliance", True))


def settle(folder):
    run = folder / "dayexcite.sim.settle/spec/settle/tt"
    run.mkdir(parents=True, exist_ok=True)
    time = np.round(np.arange(0, 45e-6 + 1e-12, 1e-7), 12)
    vout = np.full_like(time, 0.2)
    for edge, start, level in ((5.005e-6, 0.2, 2.0), (25.005e-6, 2.0, 0.2)):
        after = time >= edge
        vout[after] = level + (start - level) * np.exp(-(time[after] - edge) / 0.8e-6)
    (run / "settle.dat").write_text(table({"time": time, "vout": vout}))
    (run / "settle.meta").write_text("segment up 5.005e-6 25e-6 2.0\n"
                                     "segment down 25.005e-6 45e-6 0.2\n"
                                     "band 1e-3\nwindow 0.02\n")
    (run / "cells.spice").write_text(cells("settle", True))


def model(folder):
    run = folder / "dayexcite.sim.model/spec/model/tt"
    run.mkdir(parents=True, exist_ok=True)
    frequency = 10.0 ** np.arange(-1, 5.01, 0.2)
    for k, (range_name, fit) in enumerate(NOISE.items()):
        density = np.sqrt(fit["white"] + fit["flicker"] / frequency ** fit["exponent"])
        density *= 1 + 0.03 * np.sin(3 * np.log10(frequency) + k)
        (run / f"noise_{range_name}.dat").write_text(table({"frequency": frequency,
                                                           "onoise_spectrum": density}))
    parameters = {"corner": "tt", "supply_v": 3.3, "temperature_c": 27.0,
                  "window": [0.1, 2.5], "iref_current": 1e-5, "nmos_gain": 1.0,
                  "trim_step": 0.00104,
                  "unit_ratio": [1.0, -4e-5, 0.0, 0.0], "off_current": [1e-12, 0.0, 0.0, 0.0],
                  "bias": {}, "noise": NOISE}
    (run / "model.json").write_text(json.dumps(parameters, indent=1) + "\n")
    (run / "cells.spice").write_text(cells("model", True))


def write(folder):
    folder = Path(folder)
    compliance(folder)
    settle(folder)
    model(folder)
