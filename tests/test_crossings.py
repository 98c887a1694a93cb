import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from dayexcite.crossings import (BENCHES, deck_printout, describe, operating_points,
                                 schematic_cells)
from dayexcite import crossings
from dayexcite.data import DataError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def ngspice_log(name, tmp_path):
    """Run a case deck as signoff runs a bench and return its log."""
    if shutil.which("ngspice") is None or shutil.which("stdbuf") is None:
        pytest.fail("ngspice and stdbuf are needed to write the logs")
    deck = tmp_path / f"{name}.sp"
    shutil.copy(CASES / f"{name}.sp", deck)
    run = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=tmp_path,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stdout
    return run.stdout


# operating point helpers -------------------------------------------------------------

def test_clean_log_needs_no_helper(tmp_path):
    text = ngspice_log("operating_point_clean", tmp_path)
    counts = operating_points(text)
    assert counts == {"gmin": 0, "source": [0, 0, 0], "transient": [0, 0, 0], "failed": 0}
    assert describe(counts) == "Newton alone"
    assert deck_printout(text) == (27.0, 1.0)


def test_source_stepping_log(tmp_path):
    counts = operating_points(ngspice_log("operating_point_source", tmp_path))
    assert counts == {"gmin": 2, "source": [1, 1, 0], "transient": [0, 0, 0], "failed": 0}
    assert describe(counts) == ("gmin stepping 2x, source stepping 1x (1 completed, 0 failed)")


def test_transient_fallback_log(tmp_path):
    counts = operating_points(ngspice_log("operating_point_transient", tmp_path))
    assert counts == {"gmin": 2, "source": [1, 0, 1], "transient": [1, 1, 0], "failed": 0}
    assert "TRANSIENT FALLBACK 1x (1 finished, 0 failed)" in describe(counts)


def test_given_up_operating_point_is_counted():
    text = "\n".join(["Circuit: given up", "Note: Transient op started",
                      "Error: Transient op failed, timestep too small",
                      "Error: The operating point could not be simulated successfully.",
                      "Note: Simulation executed from .control section "])
    counts = operating_points(text)
    assert counts["transient"] == [1, 0, 1] and counts["failed"] == 1
    assert describe(counts).endswith("1 operating points given up")


@pytest.mark.parametrize("name, cut_after", [
    ("operating_point_source", "Note: Starting source stepping"),
    ("operating_point_transient", "Note: Transient op started"),
    ("operating_point_clean", "temperature_c = 27"),
])
def test_log_cut_short_fails(tmp_path, name, cut_after):
    text = ngspice_log(name, tmp_path)
    cut = text[:text.index(cut_after) + len(cut_after)]
    with pytest.raises(DataError, match="never ends|cut short"):
        operating_points(cut)


def test_log_without_circuit_or_with_a_stray_end_fails(tmp_path):
    text = ngspice_log("operating_point_source", tmp_path)
    with pytest.raises(DataError, match="not an ngspice log"):
        operating_points(text.replace("Circuit: ", "Circuit "))
    with pytest.raises(DataError, match="without a start"):
        operating_points(text.replace("Note: Starting source stepping\n", ""))


def test_deck_printout_fails_when_missing_or_garbled(tmp_path):
    text = ngspice_log("operating_point_clean", tmp_path)
    with pytest.raises(DataError, match="supply_v"):
        deck_printout(text.replace("supply_v = 1", ""))
    with pytest.raises(DataError, match="not a number"):
        deck_printout(text.replace("temperature_c = 27", "temperature_c = hot"))


# extracted or schematic ---------------------------------------------------------------

def test_schematic_cells_read_from_the_closing_line():
    output = ["row ratio, met on the schematic: 10 (at least 9.9, at most 10.1) at tt",
              "Not a sign-off. Schematic of nmirror, nbias, control; runs in build/x/spec"]
    assert schematic_cells(output) == {"nmirror", "nbias", "control"}
    output[-1] = "Not a sign-off. Schematic of nmirror, nbias, pcore, control; runs in b/spec"
    assert "pcore" in schematic_cells(output)
    output[-1] = "Not a sign-off. Configured netlists; runs in build/x/spec"
    assert schematic_cells(output) == set()


def test_schematic_cells_fail_without_the_closing_line():
    with pytest.raises(DataError):
        schematic_cells(["row ratio, met on the schematic: 10 (at least 9.9) at tt"])


# benches ----------------------------------------------------------------------------

def test_each_bench_is_a_deck_that_prints_what_it_saw():
    decks = {bench["name"]: bench.get("deck") for bench in
             tomllib.loads((ROOT / "signoff" / "dayexcite.toml").read_text())["bench"]}
    for name in BENCHES:
        assert decks.get(name), f"{name} is no deck bench"
        text = (ROOT / decks[name]).read_text()
        for figure in ("temperature_c", "supply_v"):
            assert re.search(rf'^echo "{figure} = ', text, re.M), f"{name} prints no {figure}"


def test_the_run_without_a_setting_is_the_crossing_s_own(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    runs = tmp_path / "function.slow_cold.3.6" / "spec" / "function"
    for name in ("slow_cold_vdd_3.6", "slow_cold_pair_1_vdd_3.6"):
        (runs / name).mkdir(parents=True)
        (runs / name / "run.log").write_text(name)
    assert crossings.run_logs("function", "slow_cold", "3.6").read_text() == "slow_cold_vdd_3.6"
    (runs / "slow_cold_vdd_3.6" / "run.log").unlink()
    with pytest.raises(DataError, match="no such file"):
        crossings.run_logs("function", "slow_cold", "3.6")
