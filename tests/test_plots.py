import importlib.util
import re
import shutil
import struct
import subprocess
import sys
import zlib
from pathlib import Path

import matplotlib
import numpy as np
import pytest

from dayexcite import plots

matplotlib.use("Agg")

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
MODEL_RUN = plots.PLOTS["noise"].target


def png_chunks(path):
    """Return the size and text entries of a PNG file."""
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    size, text, at = None, {}, 8
    while at < len(data):
        length, kind = struct.unpack(">I4s", data[at:at + 8])
        body = data[at + 8:at + 8 + length]
        if kind == b"IHDR":
            size = struct.unpack(">II", body[:8])
        elif kind == b"tEXt":
            key, value = body.split(b"\0", 1)
            text[key.decode()] = value.decode("latin-1")
        elif kind == b"zTXt":
            key, rest = body.split(b"\0", 1)
            text[key.decode()] = zlib.decompress(rest[1:]).decode("latin-1")
        at += 12 + length
    return size, text


def write_samples(folder, count=plots.SAMPLES, seed=5):
    """Fill a match run folder with count samples, each a copy of the case log with its own
    figures."""
    template = (CASES / "plots_match_run.log").read_text()
    generator = np.random.default_rng(seed)
    for n in range(1, count + 1):
        low = 20 + 0.12 * generator.standard_normal()
        high = 10 * low * (1 + 0.002 * generator.standard_normal())
        text = template
        for name, value in (("iout_low_ua", low), ("iout_high_ua", high),
                            ("ratio", high / low)):
            text = re.sub(rf"(?m)^{name} = .*$", f"{name} = {value:.6g}", text)
        sample = folder / f"tt_sample_{n}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(text)
        shutil.copy(CASES / "plots_match_cells.spice", sample / "cells.spice")


def write_runs(folder):
    """The synthetic run folders, written afresh, since we commit no waveforms."""
    spec = importlib.util.spec_from_file_location("plots_cases", CASES / "plots_cases.py")
    cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cases)
    cases.write(folder)


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "runs"
    write_runs(folder)
    write_samples(folder / plots.PLOTS["match"].folder)
    (tmp_path / "doc").mkdir()
    return folder


def draw(runs, *names):
    """Run the command line and return its exit status, stdout and stderr."""
    doc = runs.parent / "doc"
    result = subprocess.run([sys.executable, "-m", "dayexcite.plots", "--runs", str(runs),
                             "--doc", str(doc), *names],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout, result.stderr


def test_every_plot_from_the_cases(runs):
    status, out, err = draw(runs)
    assert status == 0 and err == ""
    doc = runs.parent / "doc"
    assert sorted(p.name for p in doc.iterdir()) == sorted(p.png for p in plots.PLOTS.values())
    footnotes = {}
    for name, plot in plots.PLOTS.items():
        path = doc / plot.png
        assert str(path) in out
        size, text = png_chunks(path)
        assert size == (800, 500)
        assert path.stat().st_size < 150_000
        assert text["Description"] == plots.PNG_NOTE
        footnotes[name] = text["Source"]
    extracted = "every block extracted from its layout"
    assert footnotes["compliance"].startswith("From make compliance, signoff sim compliance")
    assert extracted in footnotes["compliance"]
    assert footnotes["range"].startswith("From make range, signoff sim settle at tt")
    assert extracted in footnotes["range"]
    assert footnotes["noise"].startswith(
        f"From make model, its .noise run at tt, {extracted}.")
    assert footnotes["match"] == ("From make match, signoff sim match --schematic, "
                                  "200 samples at tt, schematic.")


def test_one_plot_alone(runs):
    status, out, err = draw(runs, "range")
    assert status == 0 and err == "" and out.strip().endswith("range.png")
    assert [p.name for p in (runs.parent / "doc").iterdir()] == ["range.png"]


def test_compliance_reads_every_corner(runs):
    corners, kind = plots.load_compliance(runs / plots.PLOTS["compliance"].folder)
    assert list(corners) == ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
    tt = corners["tt"]
    assert tt.supply == 3.3 and tt.window == (0.1, 2.5)
    volts, deviation = tt.deviation["high"]
    assert np.interp(1.0, volts, deviation) == pytest.approx(-0.06, abs=1e-6)


def test_range_steps_settle_as_their_time_constant(runs):
    steps, _ = plots.load_range(runs / plots.PLOTS["range"].folder)
    # 0.8 us into a 0.1 % band of the nominal: ln(1.8 / 0.002) tau up, ln(1.8 / 0.0002) down
    assert steps["up"].settle == pytest.approx(0.8e-6 * np.log(900), rel=0.02)
    assert steps["down"].settle == pytest.approx(0.8e-6 * np.log(9000), rel=0.02)
    assert steps["up"].final == pytest.approx(2.0, abs=1e-6)
    assert steps["down"].band == pytest.approx(0.2e-3)


def test_noise_fit_from_the_model(runs):
    spectra, _ = plots.load_noise(runs / plots.PLOTS["noise"].folder)
    frequency, density, fitted, fit = spectra["high"]
    assert fit == {"white": 1.4e-21, "flicker": 2.5e-19, "exponent": 1.1}
    np.testing.assert_allclose(fitted ** 2, 1.4e-21 + 2.5e-19 / frequency ** 1.1, rtol=1e-12)
    np.testing.assert_allclose(density, fitted, rtol=0.031)


def test_match_reads_every_sample(runs):
    values, kind = plots.load_match(runs / plots.PLOTS["match"].folder)
    assert kind == "schematic"
    assert {name: len(v) for name, v in values.items()} == {
        "iout_low_ua": 200, "iout_high_ua": 200, "ratio": 200}
    assert np.std(values["iout_low_ua"], ddof=1) == pytest.approx(0.12, rel=0.15)


# failures ----------------------------------------------------------------------------

COMPLIANCE, SETTLE, MODEL, MATCH = (plots.PLOTS[name].folder
                                    for name in ("compliance", "range", "noise", "match"))


def remove(path):
    def change(runs):
        target = runs / path
        shutil.rmtree(target) if target.is_dir() else target.unlink()
    return change


def replace(path, old, new, count=1):
    def change(runs):
        target = runs / path
        text = target.read_text()
        assert old in text
        target.write_text(text.replace(old, new, count))
    return change


def add_sample(runs):
    write_samples(runs / "extra", count=1)
    (runs / "extra/tt_sample_1").rename(runs / MATCH / "tt_sample_201")


@pytest.mark.parametrize("change, message, target", [
    (remove(f"{COMPLIANCE}/slow_hot"), f"{COMPLIANCE}/slow_hot: no run folder",
     "make compliance"),
    (remove(COMPLIANCE), f"{COMPLIANCE}: no run folder", "make compliance"),
    (remove(f"{COMPLIANCE}/fast_cold/compliance_high.dat"),
     f"{COMPLIANCE}/fast_cold/compliance_high.dat: no such file", "make compliance"),
    (replace(f"{COMPLIANCE}/tt/compliance_low.dat", "iout ", "i(vout) "),
     f"{COMPLIANCE}/tt/compliance_low.dat: no column 'iout'", "make compliance"),
    (replace(f"{COMPLIANCE}/slow_cold/compliance_low.dat", "e-05\n", "e-0S\n"),
     f"{COMPLIANCE}/slow_cold/compliance_low.dat:2: '1.99823600e-0S' is not a number",
     "make compliance"),
    (replace(f"{COMPLIANCE}/tt/compliance.meta", "window_top 2.5\n", ""),
     f"{COMPLIANCE}/tt/compliance.meta: missing key 'window_top'", "make compliance"),
    (replace(f"{COMPLIANCE}/tt/compliance.meta", "window_low 0.1", "window_low 0.01"),
     f"{COMPLIANCE}/tt/compliance_low.dat: sweep 0.1 .. 3.1 V does not rise through "
     "the window 0.01 .. 2.5 V", "make compliance"),
    (replace(f"{COMPLIANCE}/fast_hot/cells.spice", "* pcore, extracted by the project\n", ""),
     f"{COMPLIANCE}: the runs differ in their netlists", "make compliance"),
    (remove(f"{SETTLE}/settle.dat"), f"{SETTLE}/settle.dat: no such file", "make range"),
    (replace(f"{SETTLE}/settle.dat", "vout", "v(out)"),
     f"{SETTLE}/settle.dat: no column 'vout'", "make range"),
    (replace(f"{SETTLE}/settle.meta", "segment down 25.005e-6 45e-6 0.2\n", ""),
     f"{SETTLE}/settle.meta: expected one segment up and one segment down", "make range"),
    (replace(f"{SETTLE}/settle.meta", "segment up 5.005e-6 25e-6", "segment up 5.005e-6 50e-6"),
     f"{SETTLE}/settle.dat: settle: sweep 0 .. 4.5e-05 does not cover 5.005e-06 .. 5e-05",
     "make range"),
    (replace(f"{SETTLE}/cells.spice", "* pcore, extracted by the project\n* pcore\n", ""),
     f"{SETTLE}/cells.spice: no single pcore cell", "make range"),
    (remove(MODEL), f"{MODEL}: no run folder", MODEL_RUN),
    (remove(f"{MODEL}/noise_high.dat"), f"{MODEL}/noise_high.dat: no such file", MODEL_RUN),
    (replace(f"{MODEL}/noise_low.dat", "onoise_spectrum", "inoise_spectrum"),
     f"{MODEL}/noise_low.dat: no column 'onoise_spectrum'", MODEL_RUN),
    (replace(f"{MODEL}/noise_low.dat", "frequency", "time"),
     f"{MODEL}/noise_low.dat: scale is 'time', expected 'frequency'", MODEL_RUN),
    (remove(f"{MODEL}/model.json"), f"{MODEL}/model.json: no such file", MODEL_RUN),
    (replace(f"{MODEL}/model.json", '"flicker": 2.5e-19', '"corner": 2.5e-19'),
     f"{MODEL}/model.json: tt: noise fit of range 'high' needs white, flicker and exponent",
     MODEL_RUN),
    (replace(f"{MODEL}/model.json", '"nmos_gain": 1.0', '"nmos_gain": -1.0'),
     f"{MODEL}/model.json: tt: iref current, NMOS gain and unit ratio must be positive",
     MODEL_RUN),
    (remove(f"{MATCH}/tt_sample_137"), f"{MATCH}: expected the 200 samples tt_sample_1 .. "
     "tt_sample_200, 1 missing (tt_sample_137)", "make match"),
    (add_sample, f"{MATCH}: expected the 200 samples tt_sample_1 .. tt_sample_200, "
     "1 more (tt_sample_201)", "make match"),
    (remove(f"{MATCH}/tt_sample_5/run.log"), f"{MATCH}/tt_sample_5/run.log: no such file",
     "make match"),
    (replace(f"{MATCH}/tt_sample_5/run.log", "ratio = ", "ratio: "),
     f"{MATCH}/tt_sample_5/run.log: no line 'ratio = number'", "make match"),
    (replace(f"{MATCH}/tt_sample_9/run.log", "iout_low_ua = ", "iout_low_ua = x"),
     f"{MATCH}/tt_sample_9/run.log:16: 'x", "make match"),
    (replace(f"{MATCH}/tt_sample_9/run.log", "supply_v = 3.3\n",
             "Error: output 3e-05 A at 1.0 V, the source is dead or running away\n"),
     f"{MATCH}/tt_sample_9/run.log:15: the sample was voided", "make match"),
    (remove(f"{MATCH}/tt_sample_200/cells.spice"),
     f"{MATCH}/tt_sample_200/cells.spice: no such file", "make match"),
])
def test_a_bad_run_fails_naming_its_file_and_target(runs, change, message, target):
    change(runs)
    status, out, err = draw(runs)
    assert status == 1 and out == ""
    assert err.count("\n") == 1 and err.startswith(f"plots: {runs}/{message}")
    assert err.rstrip().endswith(f"(made by {target})")
    assert list((runs.parent / "doc").iterdir()) == []


def test_the_first_missing_run_fails_alone(tmp_path):
    (tmp_path / "doc").mkdir()
    status, out, err = draw(tmp_path / "runs")
    assert status == 1 and err == (f"plots: {tmp_path}/runs/{COMPLIANCE}: no run folder "
                                   "(made by make compliance)\n")


def test_unknown_plot(runs):
    status, _, err = draw(runs, "bode")
    assert status == 2 and "unknown plot 'bode'" in err
