"""A made-up sign-off run and records, which tests/test_datasheet.py writes into its temporary folder."""
import json

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]

# the low range's extreme at slow_cold, the high range's at fast_hot, so both orders are met
FUNCTION = {
    "tt": {"iout_low_ua": 20.0, "iout_high_ua": 200.0},
    "slow_cold": {"iout_low_ua": 20.3, "iout_high_ua": 199.0},
    "slow_hot": {"iout_low_ua": 19.9, "iout_high_ua": 200.5},
    "fast_cold": {"iout_low_ua": 20.1, "iout_high_ua": 198.0},
    "fast_hot": {"iout_low_ua": 19.7, "iout_high_ua": 203.0},
}
SAMPLES = [19.0, 20.0, 21.0]

PARAMETERS = {
    "supply_v": 3.3, "temperature_c": 27.0, "window": [0.1, 2.5], "iref_current": 1e-05,
    "nmos_gain": 1.0, "trim_step": 0.001, "unit_ratio": [1.0, 0.0, 0.0, 0.0],
    "off_current": [0.0, 0.0, 0.0, 0.0],
    "bias": {},
}
# white only at tt, 1/f only elsewhere
NOISE = {"white": 1e-20, "flicker": 0.0, "exponent": 1.0}
FLICKER = {"white": 0.0, "flicker": 4e-20, "exponent": 1.0}


def log(path, figures, post=None):
    path.mkdir(parents=True)
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    (path / "run.log").write_text("\n".join(lines) + "\n")
    if post is not None:
        (path / "post.log").write_text("".join(f"{n} = {v}\n" for n, v in post.items()))


def write_run(folder):
    for corner in CORNERS:
        log(folder / "spec" / "function" / corner, {"temperature_c": 27},
            post=FUNCTION[corner])
    for n, value in enumerate(SAMPLES, 1):
        log(folder / "spec" / "match" / f"tt_sample_{n}", {"iout_low_ua": value})
    # a row that sets the pair parameter runs in folders of their own
    for corner in CORNERS:
        log(folder / "spec" / "function" / f"{corner}_pair_1", {"temperature_c": 27},
            post={key: value + 1.0 for key, value in FUNCTION[corner].items()})


def write_records(folder):
    folder.mkdir(parents=True)
    (folder / "match.txt").write_text(
        "Written by make match. Do not edit.\n"
        "match tt mismatch: temperature_c=27, supply_v=3.3, "
        "iout_low_ua=19.5..20.5(sigma 0.125), ratio=9.9..10.1(sigma 0.025)\n"
        "row sigma_low, met on the schematic: 0.125 uA (at most 0.2) at tt\n")
    lines = ["Written by make model. Do not edit."]
    for corner in CORNERS:
        noise = NOISE if corner == "tt" else FLICKER
        values = dict(PARAMETERS, corner=corner, noise={"low": noise, "high": noise})
        lines.append(f"parameters {corner}: {json.dumps(values)}")
    (folder / "model.txt").write_text("\n".join(lines) + "\n")


def write_core(folder):
    folder.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"figures": {"pcore.area_um2": 16000.5}}))


def write(folder):
    write_run(folder / "run")
    write_records(folder / "results")
    write_core(folder / "core")
