import json
import shutil

import numpy as np
import pytest

from dayexcite import model_bench
from dayexcite.data import DataError
from dayexcite.model import (ModelError, Parameters, agreement_percent, current_noise,
                             fit_noise, fit_off_current, fit_trim_step, fit_unit_ratio,
                             output_current, unit_cell)

NOISE = {"white": 1e-23, "flicker": 2.6e-19, "exponent": 1.1}


def parameters(**changes):
    values = dict(corner="tt", supply_v=3.3, temperature_c=27.0, window=(0.1, 2.5),
                  iref_current=10e-6, nmos_gain=1.0, trim_step=1e-3,
                  unit_ratio=[1.0, 0.0, 0.0, 0.0],
                  off_current=[0.0, 0.0, 0.0, 0.0], noise={"low": NOISE, "high": NOISE})
    values.update(changes)
    return Parameters(**values)


# equations ---------------------------------------------------------------------------

def test_ranges_count_their_units():
    p = parameters(off_current=[1e-9, 0.0, 0.0, 0.0])
    assert output_current(p, "low", 1.0) == pytest.approx(2 * 10e-6 + 18 * 1e-9, rel=1e-12)
    assert output_current(p, "high", 1.0) == pytest.approx(20 * 10e-6, rel=1e-12)


def test_gain_and_reference_scale_the_output():
    p = parameters(iref_current=9.99e-6, nmos_gain=1.002)
    assert output_current(p, "high", 1.0) == pytest.approx(20 * 9.99e-6 * 1.002, rel=1e-12)


def test_conductance_lowers_the_current_above_the_reference_point():
    p = parameters(unit_ratio=[1.0, -1e-3, 0.0, 0.0])
    volts = np.array([0.5, 1.0, 2.0])
    expected = 200e-6 * np.array([1.0005, 1.0, 0.999])
    assert output_current(p, "high", volts) == pytest.approx(expected, rel=1e-12)


def test_off_units_follow_their_own_slope():
    p = parameters(off_current=[2e-9, 1e-9, 0.0, 0.0])
    assert output_current(p, "low", 2.0) - output_current(p, "low", 1.0) == pytest.approx(
        18e-9, rel=1e-9)
    assert output_current(p, "high", 2.0) == output_current(p, "high", 1.0)


def test_trim_code_scales_both_ranges():
    p = parameters(trim_step=1e-3, off_current=[1e-9, 0.0, 0.0, 0.0])
    assert output_current(p, "high", 1.0, code=10) == pytest.approx(200e-6 * 1.01, rel=1e-12)
    assert output_current(p, "high", 1.0, code=-5) == pytest.approx(200e-6 * 0.995, rel=1e-12)
    assert output_current(p, "low", 1.0, code=31) == pytest.approx(
        20e-6 * 1.031 + 18e-9, rel=1e-12)
    assert output_current(p, "low", 1.0) == output_current(p, "low", 1.0, code=0)


def test_noise_density():
    p = parameters()
    assert current_noise(p, "low", 10.0) == pytest.approx(1e-23 + 2.6e-19 / 10 ** 1.1)


def test_unknown_range_fails():
    with pytest.raises(ModelError, match="unknown range"):
        output_current(parameters(), "middle", 1.0)


def test_agreement_in_percent_of_the_range():
    p = parameters()
    volts = np.arange(0.1, 2.5001, 0.01)
    transistors = output_current(p, "low", volts)
    transistors[50] += 20e-9
    assert agreement_percent(p, "low", volts, transistors) == pytest.approx(0.1, rel=1e-6)


def test_agreement_needs_the_whole_window():
    p = parameters()
    volts = np.arange(0.1, 2.0, 0.01)
    with pytest.raises(ModelError, match="both window ends"):
        agreement_percent(p, "low", volts, output_current(p, "low", volts))


# block results and fits ----------------------------------------------------------------

def test_unit_cell_split():
    volts = np.linspace(0.1, 2.5, 9)
    live, off = 10.01e-6, 3e-9
    ratio, off_unit = unit_cell(volts, np.full(9, 2 * live + 18 * off), np.full(9, 20 * off),
                                20e-6)
    assert ratio == pytest.approx(np.full(9, live / 10e-6), rel=1e-12)
    assert off_unit == pytest.approx(np.full(9, off), rel=1e-12)


def test_unit_ratio_fit_recovers_its_parameters():
    truth = [1.0002, -3.5e-5, 5.7e-5, -4.1e-5]
    volts = np.arange(0.1, 2.5001, 0.01)
    x = volts - 1.0
    ratio = truth[0] * (1 + truth[1] * x + truth[2] * x ** 2 + truth[3] * x ** 3)
    assert fit_unit_ratio(volts, ratio) == pytest.approx(truth, rel=1e-6)


def test_off_current_fit_recovers_its_parameters():
    truth = [3e-9, -1e-9, 4e-10, -2e-10]
    volts = np.arange(0.1, 2.8001, 0.01)
    x = volts - 1.0
    current = truth[0] + truth[1] * x + truth[2] * x ** 2 + truth[3] * x ** 3
    assert fit_off_current(volts, current) == pytest.approx(truth, rel=1e-6)


def test_noise_fit_recovers_its_parameters():
    frequency = np.logspace(-1, 5, 61)
    spectrum = NOISE["white"] + NOISE["flicker"] / frequency ** NOISE["exponent"]
    fit = fit_noise(frequency, spectrum)
    assert [fit[key] for key in ("white", "flicker", "exponent")] == pytest.approx(
        [NOISE[key] for key in ("white", "flicker", "exponent")], rel=1e-5)


@pytest.mark.parametrize("values", [[1.0, np.nan, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0],
                                    [1.0, 1.0, 1.0]])
def test_fit_refuses_bad_sweeps(values):
    with pytest.raises(ModelError):
        fit_off_current(np.linspace(0.1, 2.5, len(values)), values)


def test_trim_step_fit():
    assert fit_trim_step(16, 20e-6, 20e-6 * (1 + 16 * 1.04e-3)) == pytest.approx(1.04e-3,
                                                                                   rel=1e-9)
    assert fit_trim_step(-8, 20e-6, 20e-6 * (1 - 8 * 1.01e-3)) == pytest.approx(1.01e-3,
                                                                                  rel=1e-9)


def test_swapped_trim_currents_give_a_step_that_fails_the_check():
    step = fit_trim_step(16, 20e-6 * (1 + 16 * 1.04e-3), 20e-6)
    assert step == pytest.approx(-1.04e-3 / (1 + 16 * 1.04e-3), rel=1e-9)
    with pytest.raises(ModelError, match="trim step"):
        parameters(trim_step=step).check()


@pytest.mark.parametrize("code, zero, trimmed", [(0, 20e-6, 20.1e-6), (1.5, 20e-6, 20.1e-6),
                                                 (16, 0.0, 20.1e-6), (16, 20e-6, np.nan)])
def test_trim_step_fit_refuses_bad_inputs(code, zero, trimmed):
    with pytest.raises(ModelError, match="trim step"):
        fit_trim_step(code, zero, trimmed)


def test_noise_fit_refuses_a_zero_density():
    with pytest.raises(ModelError, match="positive"):
        fit_noise([1.0, 10.0, 100.0, 1000.0], [1e-22, 0.0, 1e-23, 1e-23])


# parameter files -------------------------------------------------------------------------

def test_parameters_round_trip(tmp_path):
    p = parameters()
    p.save(tmp_path / "model.json")
    assert Parameters.load(tmp_path / "model.json") == p


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        Parameters.load(tmp_path / "model.json")


@pytest.mark.parametrize("text", ["{", '{"corner": "tt"}', "[]"])
def test_garbled_parameter_file_fails(tmp_path, text):
    (tmp_path / "model.json").write_text(text)
    with pytest.raises(ModelError):
        Parameters.load(tmp_path / "model.json")


def test_parameter_file_without_exponent_fails(tmp_path):
    p = parameters()
    values = json.loads(json.dumps(p.__dict__))
    del values["noise"]["low"]["exponent"]
    (tmp_path / "model.json").write_text(json.dumps(values))
    with pytest.raises(ModelError, match="exponent"):
        Parameters.load(tmp_path / "model.json")


def test_parameter_file_without_trim_step_fails(tmp_path):
    values = json.loads(json.dumps(parameters().__dict__))
    del values["trim_step"]
    (tmp_path / "model.json").write_text(json.dumps(values))
    with pytest.raises(ModelError, match="trim_step"):
        Parameters.load(tmp_path / "model.json")


# the command bench on block results ---------------------------------------------------------

def write_table(path, names, columns):
    lines = [" " + " ".join(names)]
    lines += [" " + " ".join(f"{value:.8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def block_results(folder, p):
    """Write the files that the block simulations leave, made from the model itself."""
    volts = np.arange(0.1, 2.5001, 0.01)
    diode = 2 * p.nmos_gain * p.iref_current
    live = output_current(p, "high", volts) / 20
    off = np.full_like(volts, p.off_current[0])
    bias = "pg 2.4\nvcp 2.04\nvcq 2.04\n"
    (folder / "nmos.meta").write_text(
        f"temperature_c 27\nsupply_v 3.3\niref_current {p.iref_current}\n"
        f"diode_current {diode}\nbias_current 1e-5\nsteer_current 1e-5\n{bias}vcn 1.23\n"
        f"iref 0.84\n"
        f"trim_code 16\ndiode_current_zero {diode}\n"
        f"diode_current_trimmed {diode * (1 + 16 * p.trim_step)}\n")
    (folder / "unit.meta").write_text(f"{bias}diode_current {diode}\n")
    write_table(folder / "unit_live.dat", ["v-sweep", "iout"], [volts, 2 * live + 18 * off])
    write_table(folder / "unit_off.dat", ["v-sweep", "iout"], [volts, 20 * off])
    frequency = np.logspace(-1, 5, 61)
    for range_name in ("low", "high"):
        write_table(folder / f"noise_{range_name}.dat", ["frequency", "onoise_spectrum"],
                    [frequency, np.sqrt(current_noise(p, range_name, frequency))])
        write_table(folder / f"whole_{range_name}.dat", ["v-sweep", "iout"],
                    [volts, output_current(p, range_name, volts)])


def test_bench_fits_block_results(tmp_path):
    truth = parameters(iref_current=9.99e-6, nmos_gain=1.0001, trim_step=1.04e-3,
                       unit_ratio=[1.00005, -3.5e-5, 5.7e-5, -4.1e-5],
                       off_current=[2e-12, 0.0, 0.0, 0.0])
    block_results(tmp_path, truth)
    fitted = model_bench.fit(tmp_path, "tt", 3.3)
    assert fitted.iref_current == truth.iref_current
    assert fitted.nmos_gain == pytest.approx(truth.nmos_gain, rel=1e-6)
    assert fitted.trim_step == pytest.approx(truth.trim_step, rel=1e-6)
    assert fitted.unit_ratio == pytest.approx(truth.unit_ratio, rel=1e-3)
    agreement = model_bench.agreement(tmp_path, fitted)
    assert agreement["low"] < 1e-4 and agreement["high"] < 1e-4


def test_bench_sees_a_lost_unit(tmp_path):
    truth = parameters()
    block_results(tmp_path, truth)
    volts = np.arange(0.1, 2.5001, 0.01)
    write_table(tmp_path / "whole_high.dat", ["v-sweep", "iout"],
                [volts, output_current(truth, "high", volts) * 19 / 20])
    agreement = model_bench.agreement(tmp_path, model_bench.fit(tmp_path, "tt", 3.3))
    assert agreement["high"] == pytest.approx(5.0, rel=1e-3)


@pytest.mark.parametrize("name", ["nmos.meta", "unit.meta", "unit_live.dat", "unit_off.dat",
                                  "noise_low.dat", "noise_high.dat"])
def test_bench_fails_on_a_missing_block_result(tmp_path, name):
    block_results(tmp_path, parameters())
    (tmp_path / name).unlink()
    with pytest.raises(DataError, match="no such file"):
        model_bench.fit(tmp_path, "tt", 3.3)


@pytest.mark.parametrize("key", ["trim_code", "diode_current_zero", "diode_current_trimmed"])
def test_bench_fails_without_the_trim_readings(tmp_path, key):
    block_results(tmp_path, parameters())
    path = tmp_path / "nmos.meta"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith(key + " ")))
    with pytest.raises(DataError, match=key):
        model_bench.fit(tmp_path, "tt", 3.3)


def test_trim_netlist_sets_the_code_in_two_complement():
    trim = model_bench.trim_netlist(3.0)
    levels = {line.split()[1]: float(line.split()[-1]) for line in trim["trim_alter"].splitlines()}
    assert levels == {"vtrim5": 0.0, "vtrim4": 3.0, "vtrim3": 0.0, "vtrim2": 0.0, "vtrim1": 0.0,
                      "vtrim0": 0.0}
    assert trim["trim_inputs"] == "trim5 trim4 trim3 trim2 trim1 trim0"


def test_bench_fails_on_a_garbled_block_result(tmp_path):
    block_results(tmp_path, parameters())
    path = tmp_path / "unit_off.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match="not a number"):
        model_bench.fit(tmp_path, "tt", 3.3)


def test_bench_fails_when_the_unit_cell_is_off_bias(tmp_path):
    block_results(tmp_path, parameters())
    (tmp_path / "unit.meta").write_text("pg 2.41\nvcp 2.04\nvcq 2.04\ndiode_current 2e-5\n")
    with pytest.raises(model_bench.BenchError, match="pg"):
        model_bench.fit(tmp_path, "tt", 3.3)


def test_bench_fails_when_the_unit_cell_steers_off_bias(tmp_path):
    block_results(tmp_path, parameters())
    (tmp_path / "unit.meta").write_text("pg 2.4\nvcp 2.04\nvcq 2.06\ndiode_current 2e-5\n")
    with pytest.raises(model_bench.BenchError, match="vcq"):
        model_bench.fit(tmp_path, "tt", 3.3)


@pytest.mark.parametrize("lines", ["m1 a b\n.control\nop\n.endc",
                                   ".control\nop\nprint v(nowhere)\n.endc",
                                   ".control\nop\necho \"x $&v(nowhere)\"\n.endc"])
def test_failed_simulation_fails(tmp_path, lines):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed for this test")
    with pytest.raises(model_bench.BenchError, match="broken.sp"):
        model_bench.simulate(tmp_path, "broken", f"broken deck\nr1 a 0 1k\nv1 a 0 1\n{lines}\n.end\n")


def test_bench_outside_signoff_exits_non_zero(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as exit_info:
        model_bench.main([])
    assert "SIGNOFF_DIR" in str(exit_info.value)
