"""Writes the synthetic model.json files that tests/test_predict.py reads, made up and fitted to no simulation."""
import json
from pathlib import Path

HERE = Path(__file__).parent
RUN = HERE / "synthetic_model"

# corner, supply, chip temperature, window top, m0, g1, g2, g3, leakage at 1 V, white, flicker
CORNERS = [
    ("tt", 3.3, 27, 2.5, 1.000, 1.2e-4, -2e-5, 1e-5, 2e-13, 1.5e-22, 2e-20),
    ("slow_cold", 3.0, -40, 2.2, 0.998, 3.5e-4, -6e-5, 2e-5, 1e-15, 1.3e-22, 3e-20),
    ("slow_hot", 3.0, 125, 2.2, 1.001, 2.5e-4, -4e-5, 2e-5, 4e-11, 1.8e-22, 1.5e-20),
    ("fast_cold", 3.6, -40, 2.8, 0.999, 6.0e-4, -1e-4, 3e-5, 5e-15, 1.2e-22, 2.5e-20),
    ("fast_hot", 3.6, 125, 2.8, 1.002, 1.5e-4, -3e-5, 1e-5, 5e-10, 1.7e-22, 1.2e-20),
]


def parameters(corner, supply, chip, top, m0, g1, g2, g3, leakage, white, flicker):
    return {
        "corner": corner,
        "supply_v": supply,
        "temperature_c": chip,
        "window": [0.1, top],
        "iref_current": 1e-05,
        "nmos_gain": 1.0,
        "trim_step": 0.00104,
        "unit_ratio": [m0, g1, g2, g3],
        "off_current": [leakage, leakage * 0.05, 0.0, 0.0],
        "bias": {},
        "noise": {
            "low": {"white": white, "flicker": flicker, "exponent": 1.1},
            "high": {"white": 10 * white, "flicker": 20 * flicker, "exponent": 1.05},
        },
    }


def text(values):
    return json.dumps(values, indent=1) + "\n"


def garbled(values):
    """Each a corner's model.json spoilt in one way, with the message it must fail with."""
    def changed(**changes):
        return text({**values, **changes})

    whole = text(values)
    return {
        "predict_cut_short.json": whole[:len(whole) // 2],
        "predict_bad_number.json": changed(nmos_gain="1.0O"),
        "predict_unknown_key.json": changed(gain=1.0),
        "predict_window_number.json": changed(window=2.5),
        "predict_no_noise.json": changed(noise={"low": values["noise"]["low"]}),
        "predict_negative_noise.json": changed(noise={**values["noise"],
                                                      "high": {"white": 1e-21, "flicker": -1e-19,
                                                               "exponent": 1.0}}),
        "predict_wrong_corner.json": changed(corner="tt"),
    }


def main(folder=HERE):
    run = folder / RUN.name
    for row in CORNERS:
        (run / row[0]).mkdir(parents=True, exist_ok=True)
        (run / row[0] / "model.json").write_text(text(parameters(*row)))
    for name, content in garbled(parameters(*CORNERS[2])).items():
        (folder / name).write_text(content)
    (folder / "predict_not_text.json").write_bytes(b"\xff\xfe{\x00\"\x00")


if __name__ == "__main__":
    main()
