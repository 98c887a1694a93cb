import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from dayexcite.measure import headroom, span_percent

ROOT = Path(__file__).parent.parent


def write_table(path, **columns):
    """Write columns as ngspice wrdata does, the first keyword being the scale.

    A complex column takes two columns of one name, and an underscore in a keyword becomes a
    hyphen, so v_sweep is written as v-sweep.
    """
    names, data = [], []
    for name, values in columns.items():
        name = name.replace("_", "-")
        for part in ((values.real, values.imag) if np.iscomplexobj(values) else (values,)):
            names.append(name)
            data.append(part)
    lines = [" ".join(f"{n:<15}" for n in names)]
    lines += [" ".join(f"{x: .8e}" for x in row) for row in np.transpose(data)]
    path.write_text("\n".join(" " + line for line in lines) + "\n")


def write_meta(path, *lines):
    path.write_text("".join(line + "\n" for line in lines))


def post(bench, folder, env=False):
    """Run the command line as signoff does and return the figures, exit status and stderr."""
    environ = dict(os.environ)
    environ.pop("SIGNOFF_DIR", None)
    args = [sys.executable, "-m", "dayexcite.post", bench]
    if env:
        environ["SIGNOFF_DIR"] = str(folder)
    else:
        args += ["--dir", str(folder)]
    run = subprocess.run(args, cwd=ROOT, env=environ, capture_output=True, text=True,
                         timeout=60)
    figures = {}
    for line in run.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert run.stderr.count("\n") <= 1
    return figures, run.returncode, run.stderr


# compliance --------------------------------------------------------------------------

V = np.arange(0.0, 3.3001, 0.005)
I_LOW = 20e-6 * (1 + 1e-4 * (V - 1)) * (1 - np.exp((V - 3.0) / 0.05))
I_HIGH = 200.5e-6 * (1 + 3e-4 * (V - 1)) * (1 - np.exp((V - 2.9) / 0.05))
COMPLIANCE_META = ["supply 3.3", "nominal_low 2E-05", "nominal_high 2E-04", "window_low 0.1",
                   "window_top 2.5", "reference_voltage 1.0", "tolerance 1E-03"]


@pytest.fixture
def compliance_run(tmp_path):
    write_table(tmp_path / "compliance_low.dat", v_sweep=V, iout=I_LOW)
    write_table(tmp_path / "compliance_high.dat", v_sweep=V, iout=I_HIGH)
    write_meta(tmp_path / "compliance.meta", *COMPLIANCE_META)
    return tmp_path


def test_compliance(compliance_run):
    figures, status, err = post("compliance", compliance_run, env=True)
    assert status == 0 and err == ""
    assert list(figures) == ["span_low_pct", "span_high_pct", "headroom_low_v",
                             "headroom_high_v", "ratio"]
    expected = {
        "span_low_pct": span_percent(V, I_LOW, 0.1, 2.5, 20e-6),
        "span_high_pct": span_percent(V, I_HIGH, 0.1, 2.5, 200e-6),
        "headroom_low_v": headroom(V, I_LOW, 3.3, 1.0, 1e-3),
        "headroom_high_v": headroom(V, I_HIGH, 3.3, 1.0, 1e-3),
        "ratio": 10.025,
    }
    assert figures == pytest.approx(expected, rel=1e-5)
    assert figures["span_high_pct"] > 2 * figures["span_low_pct"]
    assert figures["headroom_high_v"] > figures["headroom_low_v"] + 0.05


def test_compliance_without_a_meta_key_prints_the_rest(compliance_run):
    write_meta(compliance_run / "compliance.meta", *COMPLIANCE_META[1:])
    figures, status, err = post("compliance", compliance_run)
    assert status == 1 and "missing key 'supply'" in err
    assert set(figures) == {"span_low_pct", "span_high_pct", "ratio"}


def test_compliance_with_a_garbled_number(compliance_run):
    path = compliance_run / "compliance_high.dat"
    path.write_text(path.read_text().replace("e-04", "e-O4", 1))
    figures, status, err = post("compliance", compliance_run)
    assert status == 1 and "is not a number" in err
    assert set(figures) == {"span_low_pct", "headroom_low_v"}


def test_compliance_with_a_garbled_meta_number(compliance_run):
    write_meta(compliance_run / "compliance.meta", *COMPLIANCE_META[:-1], "tolerance 1E-O3")
    figures, status, err = post("compliance", compliance_run)
    assert status == 1 and "'1E-O3' is not a number" in err
    assert "headroom_low_v" not in figures and "span_low_pct" in figures


# array -------------------------------------------------------------------------------

ARRAY_META = ["nominal_low 2E-05", "window_low 0.1", "window_top 2.5"]


def test_array(tmp_path):
    # 0.5% slope from 0.1 V to 2.5 V, then the knee beyond the window
    write_table(tmp_path / "array_low.dat", v_sweep=V, iout=20e-6 * (1 + 2.5e-3 * (V - 1)))
    write_meta(tmp_path / "array.meta", *ARRAY_META)
    figures, status, err = post("array", tmp_path)
    assert status == 0 and err == ""
    assert figures == pytest.approx({"span_low_pct": 0.6}, rel=1e-6)


def test_array_with_a_falling_current(tmp_path):
    write_table(tmp_path / "array_low.dat", v_sweep=V, iout=20e-6 * (1 - 2.5e-3 * (V - 1)))
    write_meta(tmp_path / "array.meta", *ARRAY_META)
    figures, status, _ = post("array", tmp_path)
    assert status == 0 and figures == pytest.approx({"span_low_pct": 0.6}, rel=1e-6)


def test_array_sweep_short_of_the_window(tmp_path):
    write_table(tmp_path / "array_low.dat", v_sweep=V[V < 2.0], iout=I_LOW[V < 2.0])
    write_meta(tmp_path / "array.meta", *ARRAY_META)
    figures, status, err = post("array", tmp_path)
    assert status == 1 and figures == {} and "does not cover" in err


def test_array_missing_meta(tmp_path):
    write_table(tmp_path / "array_low.dat", v_sweep=V, iout=I_LOW)
    figures, status, err = post("array", tmp_path)
    assert status == 1 and figures == {} and "no such file" in err


# window -------------------------------------------------------------------------------

WINDOW_META = ["nominal_low 2E-05", "nominal_high 2E-04", "window_low 0.1", "window_top 2.5"]


@pytest.fixture
def window_run(tmp_path):
    # slopes of 0.1%, 0.2%, 0.3% and 0.4% of nominal per volt for the swept pins, and the held
    # pin moving by 0.0024% and 0.0048% over the window
    for pin, range_name, nominal, slope, held in (("a", "low", 20e-6, 1e-3, 1e-5),
                                                   ("b", "low", 20e-6, 2e-3, 1e-5),
                                                   ("a", "high", 200e-6, 3e-3, 1e-5),
                                                   ("b", "high", 200e-6, 4e-3, 2e-5)):
        write_table(tmp_path / f"window_{pin}_{range_name}.dat", v_sweep=V,
                    swept=nominal * (1 + slope * (V - 1)), held=nominal * (1 - held * (V - 1)))
    write_meta(tmp_path / "window.meta", *WINDOW_META)
    return tmp_path


def test_window(window_run):
    figures, status, err = post("window", window_run)
    assert status == 0 and err == ""
    assert figures == pytest.approx({
        "span_a_low_pct": 0.24, "span_b_low_pct": 0.48, "crosstalk_low_pct": 0.0024,
        "span_a_high_pct": 0.72, "span_b_high_pct": 0.96, "crosstalk_high_pct": 0.0048,
        "crosstalk_pct": 0.0048}, rel=1e-6)


def test_window_takes_the_larger_crosstalk_in_either_order(window_run):
    low, high = window_run / "window_b_low.dat", window_run / "window_b_high.dat"
    text = low.read_text()
    write_table(low, v_sweep=V, swept=20e-6 * (1 + 2e-3 * (V - 1)), held=20e-6 * (1 - 5e-5 * (V - 1)))
    figures, status, _ = post("window", window_run)
    assert status == 0 and figures["crosstalk_pct"] == pytest.approx(0.012, rel=1e-6)
    assert figures["crosstalk_low_pct"] == pytest.approx(0.012, rel=1e-6)
    assert text != low.read_text() and high.exists()


def test_window_without_a_sweep_fails(window_run):
    (window_run / "window_b_high.dat").unlink()
    figures, status, err = post("window", window_run)
    assert status == 1 and "window_b_high.dat" in err
    assert "span_b_high_pct" not in figures and "crosstalk_pct" not in figures
    assert figures["span_a_high_pct"] == pytest.approx(0.72, rel=1e-6)


def test_window_with_a_garbled_column(window_run):
    path = window_run / "window_b_low.dat"
    path.write_text(path.read_text().replace("held", "kept", 1))
    figures, status, err = post("window", window_run)
    assert status == 1 and "crosstalk_low_pct:" in err and "crosstalk_pct:" in err
    assert "span_b_low_pct" in figures and "crosstalk_low_pct" not in figures


# settle and startup ------------------------------------------------------------------

TAU = 0.5e-6
T = np.linspace(0, 55e-6, 5501)  # 10 ns steps


def rc_steps(t, edges):
    """Return a signal that approaches each level from its edge time with its time constant."""
    v = np.zeros_like(t)
    for when, level, tau in edges:
        after = t >= when
        v[after] = level + (v[after][0] - level) * np.exp(-(t[after] - when) / tau)
    return v


SETTLE = rc_steps(T, [(0, 0.2, 1e-9), (5e-6, 2.0, TAU), (30e-6, 0.2, TAU)])


@pytest.mark.parametrize("order", [1, -1])
def test_settle(tmp_path, order):
    write_table(tmp_path / "settle.dat", time=T, vout=SETTLE)
    segments = ["segment up 5E-06 3E-05 2.0", "segment down 3E-05 5.5E-05 0.2"][::order]
    write_meta(tmp_path / "settle.meta", "band 1E-03", *segments, "window 0.02")
    figures, status, err = post("settle", tmp_path)
    assert status == 0, err
    assert figures["up_us"] == pytest.approx(1e6 * TAU * np.log(1.8 / 2e-3), rel=0.01)
    assert figures["down_us"] == pytest.approx(1e6 * TAU * np.log(1.8 / 2e-4), rel=0.01)


def test_settle_with_a_dead_segment(tmp_path):
    dead = np.where(T < 30.2e-6, SETTLE, 0.0)  # the output collapses after the down step
    write_table(tmp_path / "settle.dat", time=T, vout=dead)
    write_meta(tmp_path / "settle.meta", "segment up 5E-06 3E-05 2.0",
               "segment down 3E-05 5.5E-05 0.2", "band 1E-03", "window 0.02")
    figures, status, err = post("settle", tmp_path)
    assert status == 0, err
    assert figures["down_us"] == pytest.approx(25.0)
    assert figures["up_us"] == pytest.approx(1e6 * TAU * np.log(1.8 / 2e-3), rel=0.01)


def test_settle_missing_file(tmp_path):
    write_meta(tmp_path / "settle.meta", "segment up 5E-06 3E-05 2.0",
               "segment down 3E-05 5.5E-05 0.2", "band 1E-03", "window 0.02")
    figures, status, err = post("settle", tmp_path)
    assert status == 1 and figures == {} and "settle.dat: no such file" in err


@pytest.mark.parametrize("taus", [(1e-6, 0.5e-6), (0.5e-6, 1e-6)])
def test_startup_takes_the_slowest_segment(tmp_path, taus):
    v = rc_steps(T, [(0, 1.0, taus[0]), (20e-6, 2.0, taus[1])])
    write_table(tmp_path / "startup.dat", time=T, vout=v)
    write_meta(tmp_path / "startup.meta", "segment power_up 0 2E-05 1.0",
               "segment late_reference 2E-05 5.5E-05 2.0", "band 1E-03", "window 0.02")
    figures, status, err = post("startup", tmp_path)
    assert status == 0, err
    first, second = taus[0] * np.log(1 / 1e-3), taus[1] * np.log(1 / 2e-3)
    assert figures == {"start_us": pytest.approx(1e6 * max(first, second), rel=0.01)}


# swap --------------------------------------------------------------------------------

SWAP_META = ["segment low up 2.005E-06 2.7E-05 0.2 2E-05",
             "segment low down 2.7005E-05 5.2E-05 0.2 2E-05",
             "segment high up 2.005E-06 2.7E-05 2.0 2E-04",
             "segment high down 2.7005E-05 5.2E-05 2.0 2E-04", "band 1E-03", "window 0.02"]


def swap_pin(level, tau, kick):
    """A pin whose current stops for 1 us at each edge, at the start of each segment, and comes
    back with a first-order overshoot of kick, and whose voltage falls and recovers with tau."""
    volts = rc_steps(T, [(0, level, 1e-9), (2.005e-6, 0.0, tau), (3.005e-6, level, tau),
                         (27.005e-6, 0.0, tau), (28.005e-6, level, tau)])
    amperes = np.full_like(T, level / 1e4)
    for start in (2.005e-6, 27.005e-6):
        amperes[(T >= start) & (T < start + 1e-6)] = 0.0
        after = T >= start + 1e-6
        amperes[after] = level / 1e4 * (1 + kick * np.exp(-(T[after] - start - 1e-6) / tau))
    return volts, amperes


def swap_settle_us(tau):
    dipped = np.exp(-1e-6 / tau)
    return 1e6 * (1e-6 + tau * np.log((1 - dipped) / 1e-3))


@pytest.mark.parametrize("slow_pin", ["out", "outb"])
def test_swap_takes_the_slowest_pin_and_the_largest_overshoot(tmp_path, slow_pin):
    for range_name, level in (("low", 0.2), ("high", 2.0)):
        fast, slow = swap_pin(level, TAU, 0.02), swap_pin(level, 2 * TAU, 0.05)
        pins = {"out": slow, "outb": fast} if slow_pin == "out" else {"out": fast, "outb": slow}
        write_table(tmp_path / f"swap_{range_name}.dat", time=T, vout=pins["out"][0],
                    voutb=pins["outb"][0], iout=pins["out"][1], ioutb=pins["outb"][1])
    write_meta(tmp_path / "swap.meta", *SWAP_META)
    figures, status, err = post("swap", tmp_path)
    assert status == 0, err
    assert figures["swap_us"] == pytest.approx(swap_settle_us(2 * TAU), rel=0.01)
    assert figures["overshoot_pct"] == pytest.approx(5.0, rel=0.01)


def test_swap_without_the_high_range_fails(tmp_path):
    volts, amperes = swap_pin(0.2, TAU, 0.02)
    write_table(tmp_path / "swap_low.dat", time=T, vout=volts, voutb=volts, iout=amperes,
                ioutb=amperes)
    write_meta(tmp_path / "swap.meta", *SWAP_META)
    figures, status, err = post("swap", tmp_path)
    assert status == 1 and figures == {} and "swap_high.dat: no such file" in err


def test_swap_with_a_segment_given_twice_fails(tmp_path):
    volts, amperes = swap_pin(0.2, TAU, 0.02)
    write_table(tmp_path / "swap_low.dat", time=T, vout=volts, voutb=volts, iout=amperes,
                ioutb=amperes)
    write_meta(tmp_path / "swap.meta", SWAP_META[0], SWAP_META[0], *SWAP_META[4:])
    figures, status, err = post("swap", tmp_path)
    assert status == 1 and figures == {} and "given twice" in err


def test_swap_pin_that_never_recovers_reads_its_whole_segment(tmp_path):
    for range_name, level in (("low", 0.2), ("high", 2.0)):
        volts, amperes = swap_pin(level, TAU, 0.02)
        dead = np.where(T < 27.005e-6, volts, 0.0)
        write_table(tmp_path / f"swap_{range_name}.dat", time=T, vout=volts, voutb=dead,
                    iout=amperes, ioutb=amperes)
    write_meta(tmp_path / "swap.meta", *SWAP_META)
    figures, status, err = post("swap", tmp_path)
    assert figures["swap_us"] == pytest.approx(24.995)


# release -----------------------------------------------------------------------------

RELEASE_T = np.linspace(0, 100e-6, 10001)  # 10 ns steps
RELEASE_SEGMENTS = ["segment high iout 5.005E-06 4.5E-05 2E-04",
                    "segment high vout 5.005E-06 4.5E-05 2.0",
                    "segment low iout 5.5005E-05 1E-04 2E-05",
                    "segment low vout 5.5005E-05 1E-04 0.2"]
RELEASE_META = RELEASE_SEGMENTS + ["band 1E-03", "window 0.02"]
RELEASE_FIGURES = ["iout_overshoot_high_pct", "iout_settle_high_us", "vout_overshoot_high_pct",
                   "vout_settle_high_us", "iout_overshoot_low_pct", "iout_settle_low_us",
                   "vout_overshoot_low_pct", "vout_settle_low_us"]


def ringing_step(t, start, final, zeta, period):
    omega = 2 * np.pi / period
    x = np.clip(t - start, 0, None)
    root = np.sqrt(1 - zeta ** 2)
    return final * (1 - np.exp(-zeta * omega / root * x)
                    * (np.cos(omega * x) + zeta / root * np.sin(omega * x)))


def ringing_settle_bound(zeta, period):
    """Return the time in which the envelope of the ringing, exp(-zeta omega t / root) / root
    of the step, falls to 0.1%."""
    root = np.sqrt(1 - zeta ** 2)
    return np.log(1e3 / root) / (zeta * 2 * np.pi / period / root)


def two_releases():
    """Return iout and vout of a release in the high range at 5 us, power-down at 47 us and a
    release in the low range at 55 us, each range with its own ringing and time constant."""
    iout = (ringing_step(RELEASE_T, 5.005e-6, 200e-6, 0.65, 4e-6) * (RELEASE_T < 47e-6)
            + ringing_step(RELEASE_T, 55.005e-6, 20e-6, 0.5, 4e-6))
    vout = 10e3 * rc_steps(RELEASE_T, [(5.005e-6, 200e-6, TAU), (47e-6, 0.0, 0.1e-6),
                                       (55.005e-6, 20e-6, 2 * TAU)])
    return iout, vout


@pytest.mark.parametrize("order", [1, -1])
def test_release(tmp_path, order):
    iout, vout = two_releases()
    write_table(tmp_path / "release.dat", time=RELEASE_T, iout=iout, vout=vout)
    write_meta(tmp_path / "release.meta", *RELEASE_SEGMENTS[::order], *RELEASE_META[4:])
    figures, status, err = post("release", tmp_path)
    assert status == 0, err
    assert list(figures) == RELEASE_FIGURES
    assert figures["iout_overshoot_high_pct"] == pytest.approx(6.81, abs=0.02)
    assert figures["iout_overshoot_low_pct"] == pytest.approx(16.30, abs=0.02)
    for range_name, zeta in (("high", 0.65), ("low", 0.5)):
        bound = 1e6 * ringing_settle_bound(zeta, 4e-6)
        assert 0.8 * bound < figures[f"iout_settle_{range_name}_us"] <= bound
    assert figures["vout_overshoot_high_pct"] == 0.0
    assert figures["vout_overshoot_low_pct"] == 0.0
    assert figures["vout_settle_high_us"] == pytest.approx(1e6 * TAU * np.log(1e3), rel=0.01)
    assert figures["vout_settle_low_us"] == pytest.approx(2e6 * TAU * np.log(1e3), rel=0.01)


def test_release_that_never_settles_in_one_range(tmp_path):
    iout, vout = two_releases()
    low = RELEASE_T > 55.005e-6
    iout[low] = 20e-6 * (1 + 0.05 * np.sin(2 * np.pi * RELEASE_T[low] / 4e-6))
    write_table(tmp_path / "release.dat", time=RELEASE_T, iout=iout, vout=vout)
    write_meta(tmp_path / "release.meta", *RELEASE_META)
    figures, status, err = post("release", tmp_path)
    assert status == 1 and "iout_overshoot_low_pct" not in figures and "not settled" in err
    assert figures["iout_overshoot_high_pct"] == pytest.approx(6.81, abs=0.02)
    assert figures["iout_settle_low_us"] == pytest.approx(44.995, rel=1e-3)


@pytest.mark.parametrize("segments", [
    RELEASE_SEGMENTS[:3],
    RELEASE_SEGMENTS + RELEASE_SEGMENTS[2:3],
    RELEASE_SEGMENTS[:3] + ["segment middle vout 5.5005E-05 1E-04 0.2"],
    RELEASE_SEGMENTS[:3] + ["segment low iout 5.5005E-05 1E-04"],
])
def test_release_needs_every_segment_once(tmp_path, segments):
    iout, vout = two_releases()
    write_table(tmp_path / "release.dat", time=RELEASE_T, iout=iout, vout=vout)
    write_meta(tmp_path / "release.meta", *segments, *RELEASE_META[4:])
    figures, status, err = post("release", tmp_path)
    assert status == 1 and figures == {} and "segment" in err


def test_release_missing_column(tmp_path):
    iout, _ = two_releases()
    write_table(tmp_path / "release.dat", time=RELEASE_T, iout=iout)
    write_meta(tmp_path / "release.meta", *RELEASE_META)
    figures, status, err = post("release", tmp_path)
    assert status == 1 and figures == {} and "vout" in err


# stability ---------------------------------------------------------------------------

F = np.logspace(0, 10, 401)


def probe_files(folder, name, a0, p1, p2):
    """Write both probe-run tables of a unilateral loop T = a0/((1 + jf/p1)(1 + jf/p2)).

    The driver is a controlled current into 10 kOhm and the load is 20 kOhm || 1 pF. We
    return the phase margin of T.
    """
    y_driver, y_load = 1e-4 + 0 * F, 5e-5 + 2j * np.pi * F * 1e-12
    t = a0 / ((1 + 1j * F / p1) * (1 + 1j * F / p2))
    y = np.zeros((len(F), 2, 2), complex)
    y[:, 0, 0], y[:, 0, 1], y[:, 1, 1] = y_driver, t * (y_driver + y_load), y_load
    m = np.zeros((len(F), 3, 3), complex)  # unknowns v(X), v(Y), i(vprobe)
    m[:, 0, :2] = [1, -1]  # v(X) - v(Y) = vprobe
    m[:, 1, :2], m[:, 1, 2] = y[:, 0], 1  # KCL at X: network + i(vprobe) = iprobe
    m[:, 2, :2], m[:, 2, 2] = y[:, 1], -1  # KCL at Y
    for run, rhs in (("voltage", [1, 0, 0]), ("current", [0, 1, 0])):
        x = np.linalg.solve(m, np.tile(rhs, (len(F), 1))[..., None])[..., 0]
        write_table(folder / f"{name}_{run}.dat", frequency=F, vx=x[:, 0], ix=x[:, 2])
    fc = brentq(lambda f: abs(a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))) - 1, p1, 1e10)
    return 180 - np.degrees(np.arctan(fc / p1) + np.arctan(fc / p2))


@pytest.mark.parametrize("order", [1, -1])
def test_stability_takes_the_smallest_margin(tmp_path, order):
    pm_low = probe_files(tmp_path, "low", 1e3, 1e3, 1e6)  # about 52 deg
    pm_high = probe_files(tmp_path, "high", 1e3, 1e3, 3e6)  # about 72 deg
    cases = ["case loop_low low_voltage.dat low_current.dat",
             "case loop_high high_voltage.dat high_current.dat"]
    write_meta(tmp_path / "stability.meta", *cases[::order])
    figures, status, err = post("stability", tmp_path)
    assert status == 0, err
    assert pm_high > pm_low + 10
    assert figures == {"pm_deg": pytest.approx(pm_low, abs=0.2)}


def test_stability_from_a_real_ngspice_run(tmp_path):
    shutil.copy(ROOT / "tests" / "cases" / "tian_loop.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "tian_loop.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    write_meta(tmp_path / "stability.meta", "case loop loop_voltage.dat loop_current.dat")
    figures, status, err = post("stability", tmp_path)
    assert status == 0, err
    r12 = 20e3 * 20e3 / 40e3  # values of tian_loop.sp
    f1, f2 = 1 / (2 * np.pi * 100e3 * 159.155e-12), 1 / (2 * np.pi * r12 * 1.5915e-12)
    gain = lambda f: abs(1e3 / ((1 + 1j * f / f1) * (1 + 1j * f / f2)))
    fc = brentq(lambda f: gain(f) - 1, f1, 100 * f2)
    pm = 180 - np.degrees(np.arctan(fc / f1) + np.arctan(fc / f2))
    assert figures == {"pm_deg": pytest.approx(pm, abs=0.2)}


def test_stability_fails_on_a_missing_case_file(tmp_path):
    probe_files(tmp_path, "low", 1e3, 1e3, 1e6)
    write_meta(tmp_path / "stability.meta", "case loop_low low_voltage.dat low_current.dat",
               "case loop_high high_voltage.dat high_current.dat")
    figures, status, err = post("stability", tmp_path)
    assert status == 1 and figures == {} and "high_voltage.dat: no such file" in err


# command line ------------------------------------------------------------------------

def test_dir_overrides_the_environment(compliance_run, tmp_path_factory):
    environ = dict(os.environ, SIGNOFF_DIR=str(tmp_path_factory.mktemp("empty")))
    run = subprocess.run([sys.executable, "-m", "dayexcite.post", "compliance", "--dir",
                          str(compliance_run)], cwd=ROOT, env=environ, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0 and run.stdout.count(" = ") == 5


@pytest.mark.parametrize("bench", ["noise", "--dir"])  # an unknown bench, then none
def test_usage_errors(tmp_path, bench):
    figures, status, err = post(bench, tmp_path)
    assert status == 2 and figures == {} and err.startswith("post: ")
