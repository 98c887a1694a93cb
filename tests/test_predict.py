import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dayexcite.model import Parameters, output_current
from dayexcite.predict import (PredictionError, band_integral, load, noise, predict,
                               resistance, sensitivity, sensor_voltage, temperature,
                               temperature_error)

CASES = Path(__file__).parent / "cases"
RUN = CASES / "synthetic_model"
ROOT = Path(__file__).parent.parent
BOLTZMANN = 1.380649e-23


def source(slope=0.0, white=0.0, flicker=0.0, leakage=0.0, exponent=1.0):
    """200 uA and 20 uA at 1 V with a relative slope per volt, on a 0.1 V to 2.5 V window."""
    return Parameters(corner="tt", supply_v=3.3, temperature_c=27.0, window=(0.1, 2.5),
                      iref_current=10e-6, nmos_gain=1.0, trim_step=0.00104,
                      unit_ratio=[1.0, slope, 0.0, 0.0],
                      off_current=[leakage, 0.0, 0.0, 0.0],
                      noise={name: {"white": white, "flicker": flicker, "exponent": exponent}
                             for name in ("low", "high")})


# sensor

@pytest.mark.parametrize("celsius, pt100", [(0, 100.00), (100, 138.51), (-50, 80.31),
                                            (850, 390.48)])
def test_resistance_at_points_of_the_standard(celsius, pt100):
    assert resistance(celsius, 100.0) == pytest.approx(pt100, abs=0.005)
    assert resistance(celsius, 1000.0) == pytest.approx(10 * pt100, abs=0.05)
    assert resistance(celsius, 10000.0) == pytest.approx(100 * pt100, abs=0.5)


@pytest.mark.parametrize("nominal", [100.0, 1000.0, 10000.0])
def test_inverse_round_trip(nominal):
    for celsius in np.linspace(-200, 850, 211):
        assert temperature(float(resistance(celsius, nominal)), nominal) == pytest.approx(
            celsius, abs=1e-9)
    assert temperature(138.51, 100.0) == pytest.approx(100, abs=0.02)
    assert temperature(80.31, 100.0) == pytest.approx(-50, abs=0.03)


def test_inverse_outside_the_standard_fails():
    with pytest.raises(PredictionError, match="below R"):
        temperature(15.0, 100.0)


def test_sensitivity_is_the_slope_of_resistance():
    for celsius in (-150.0, -50.0, -1.0, 1.0, 100.0, 850.0):
        step = 1e-3
        slope = (resistance(celsius + step, 1000.0) - resistance(celsius - step, 1000.0)) / (2 * step)
        assert sensitivity(celsius, 1000.0) == pytest.approx(slope, rel=1e-8)


# operating point

def test_operating_point_solves_v_equals_i_times_r():
    p = source(slope=1e-3, leakage=1e-9)
    for range_name, ohms in (("high", 3904.8), ("low", 39048.0)):
        volts = sensor_voltage(p, range_name, ohms)
        assert volts == pytest.approx(output_current(p, range_name, volts) * ohms, abs=1e-12)
        assert 0.77 < volts < 0.79


def test_operating_point_outside_the_window_fails():
    with pytest.raises(PredictionError, match="no single root in the compliance window"):
        sensor_voltage(source(), "high", 20e3)  # 4 V


# temperature error

def test_ideal_current_gives_no_error():
    for range_name in ("high", "low"):
        prediction = predict(source(), range_name)
        assert np.max(np.abs(prediction.error)) < 1e-9
        assert np.all(prediction.source_noise == 0)


def test_error_of_a_linear_current_worked_by_hand():
    # I(V) = I1 (1 + g (V - 1)) into R gives V = I1 R (1 - g) / (1 - g I1 R), so the reading
    # is R (1 - g I1 R0) / (1 - g I1 R), and T of it by the quadratic above 0 C.
    g, current, nominal = 1e-3, 200e-6, 1000.0
    p = source(slope=g)
    a, b = 3.9083e-3, -5.775e-7
    for celsius, by_hand in ((100, 28.131), (400, 211.035), (850, 775.886)):
        ohms = nominal * (1 + a * celsius + b * celsius ** 2)
        reading = ohms * (1 - g * current * nominal) / (1 - g * current * ohms)
        d = reading / nominal - 1
        expected = (-a + math.sqrt(a ** 2 + 4 * b * d)) / (2 * b) - celsius
        error = temperature_error(p, "high", celsius)
        assert error == pytest.approx(expected, rel=1e-8)
        assert error * 1e3 == pytest.approx(by_hand, abs=1e-3)
    # the same current to first order: g I1 R (R - R0) / (dR/dT), 775.2 mK at 850 C
    assert temperature_error(p, "high", 850) == pytest.approx(0.7752, rel=2e-3)


def test_low_range_carries_the_off_units():
    ideal = source(leakage=1e-9)
    assert output_current(ideal, "low", 0.5) == pytest.approx(20e-6 + 18e-9)
    assert np.max(np.abs(predict(ideal, "low").error)) < 1e-9


# noise

def test_band_integral_of_white_and_flicker_noise():
    white, flicker = 3e-22, 5e-20
    expected = white * (10 - 0.1) + flicker * math.log(10 / 0.1)
    assert band_integral(lambda f: white + flicker / f) == pytest.approx(expected, rel=1e-10)


@pytest.mark.parametrize("exponent", [1.0, 1.1])
def test_noise_against_its_closed_form(exponent):
    white, flicker = 1e-21, 4e-19
    p = source(white=white, flicker=flicker, exponent=exponent)
    if exponent == 1.0:
        band = white * 9.9 + flicker * math.log(100)
    else:
        band = white * 9.9 + flicker * (10 ** (1 - exponent) - 0.1 ** (1 - exponent)) / (1 - exponent)
    for celsius in (-50.0, 0.0, 850.0):
        ohms = float(resistance(celsius, 1000.0))
        slope = 200e-6 * float(sensitivity(celsius, 1000.0))
        current, sensor = noise(p, "high", celsius)
        assert current == pytest.approx(math.sqrt(band) * ohms / slope, rel=1e-9)
        thermal = 4 * BOLTZMANN * (celsius + 273.15) * ohms * 9.9
        assert sensor == pytest.approx(math.sqrt(thermal) / slope, rel=1e-9)
    # Pt1000 at 0 C: 12.2 nV rms over 781.7 uV/K
    assert noise(p, "high", 0.0)[1] * 1e3 == pytest.approx(0.01562, rel=1e-3)


# model run

def copy_run(tmp_path):
    folder = tmp_path / "model"
    shutil.copytree(RUN, folder)
    return folder


def command(folder, tmp_path):
    return subprocess.run([sys.executable, "-m", "dayexcite.predict", str(folder), "--record",
                           str(tmp_path / "predictions.txt"), "--plots", str(tmp_path / "doc")],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def test_command_writes_the_record_and_plots(tmp_path):
    folder = copy_run(tmp_path)
    run = command(folder, tmp_path)
    assert run.returncode == 0 and run.stderr == ""
    lines = (tmp_path / "predictions.txt").read_text().splitlines()
    assert lines[0] == (f"Written by make predict from the model fitted by make model, in "
                        f"{folder}. Do not edit.")
    assert "Every figure below is a model figure of the corner in its row." in lines
    rows = [line for line in lines if line.startswith("| tt |")]
    assert len(rows) == 1 + 2 * (1 + 2)
    largest, where = predict(load(folder, "tt"), "high").largest_error()
    assert rows[1].startswith(f"| tt | {largest * 1e3:.3g} | {where:g} C |")
    for name in ("application_error.png", "application_noise.png"):
        assert (tmp_path / "doc" / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("name, message", [
    (None, "model.json: no such file"),
    ("predict_cut_short.json", "not a parameter file"),
    ("predict_bad_number.json", "a parameter is not a finite number"),
    ("predict_unknown_key.json", "unexpected keyword argument 'gain'"),
    ("predict_window_number.json", "not a parameter file"),
    ("predict_not_text.json", "not a parameter file"),
    ("predict_no_noise.json", "no white, flicker and exponent noise terms for the high range"),
    ("predict_negative_noise.json", "noise fit of range 'high' needs white, flicker and exponent"),
    ("predict_wrong_corner.json", "parameters of corner 'tt', not 'slow_hot'"),
])
def test_missing_or_garbled_model_fails(tmp_path, name, message):
    folder = copy_run(tmp_path)
    target = folder / "slow_hot" / "model.json"
    target.unlink()
    if name:
        shutil.copy(CASES / name, target)
    run = command(folder, tmp_path)
    assert run.returncode == 1 and run.stdout == ""
    assert len(run.stderr.splitlines()) == 1 and run.stderr.startswith("predict: ")
    assert message in run.stderr
    assert not (tmp_path / "predictions.txt").exists() and not (tmp_path / "doc").exists()


def test_cases_are_what_their_generator_writes(tmp_path):
    script = CASES / "predict_cases.py"
    copy = tmp_path / "predict_cases.py"
    copy.write_text(script.read_text())
    subprocess.run([sys.executable, str(copy)], check=True, timeout=60)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*.json"))
    committed = sorted(path.relative_to(CASES) for path in CASES.rglob("*.json")
                       if path.name.startswith("predict_") or RUN in path.parents)
    assert written == committed
    for path in written:
        assert (tmp_path / path).read_bytes() == (CASES / path).read_bytes()
