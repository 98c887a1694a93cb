import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from dayexcite.centroid import main

ROOT = Path(__file__).parent.parent
GENERATOR = Path(__file__).parent / "cases" / "centroid_cases.py"
GROUPS = ("D", "LA", "LB", "HA", "HB")


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    """The extraction cases, written afresh, since we commit no extraction files."""
    spec = importlib.util.spec_from_file_location("centroid_cases", GENERATOR)
    cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cases)
    path = tmp_path_factory.mktemp("centroid")
    cases.write(path)
    return path


@pytest.fixture
def run(folder, capsys):
    def result(name):
        return check(folder / name, capsys)
    return result


def check(path, capsys):
    status = main([str(path)])
    out, err = capsys.readouterr()
    rows = {}
    for line in out.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] in GROUPS:
            rows[cells[0]] = [float(cell) for cell in cells[1:]]
    return status, rows, out, err


def test_known_offset_is_printed(run):
    status, rows, out, err = run("centroid_offset.ext")
    assert status == 0 and err == ""
    assert ("over 216 devices, each 4 records of w 8.5 um l 3 um, 30 dummy units among them and "
            "the bias diodes on vcp and vcq left out") in out
    # Each moved unit shifts its group by its move over the group's units, and the centre by
    # the sum of the moves over all 72 units.
    moves = {"D": (0.16, -0.08), "LA": (0, -0.1), "LB": (-0.12, 0.1), "HA": (0.18, 0.18),
             "HB": (0, 0)}
    units = {"D": 2, "LA": 2, "LB": 2, "HA": 18, "HB": 18}
    centre = [sum(move[k] for move in moves.values()) / 72 for k in (0, 1)]
    for kind in GROUPS:
        expected = [moves[kind][k] / units[kind] - centre[k] for k in (0, 1)]
        assert rows[kind][1:3] == pytest.approx(expected, abs=1e-3)
        assert rows[kind][0] == units[kind]
    assert rows["D"][3] == pytest.approx(0.0874, abs=1e-3)


def test_swapped_unit_is_caught(run):
    status, rows, out, err = run("centroid_swap.ext")
    assert status == 1
    assert rows["LA"][1:] == pytest.approx([-8.5, 0, 8.5], abs=1e-3)  # half the 17 um pitch
    assert rows["HB"][1] == pytest.approx(17 / 18, abs=1e-3)
    for kind in ("D", "LB", "HA"):
        assert rows[kind][3] == pytest.approx(0, abs=1e-3)
    assert "LA is 8.500 um from the array centre" in err


@pytest.mark.parametrize("name, message", [
    ("no_such_file.ext", "no such file"),
    ("centroid_bad_number.ext", r":2: '14O' is not an integer"),
    ("centroid_open_quote.ext", ":2: unbalanced quote"),
    ("centroid_cut_short.ext", ":3: expected substrate, gate and two diffusions"),
    ("centroid_unknown_line.ext", ":2: unknown line 'devise'"),
    ("centroid_not_flat.ext", ":2: use line, so the top cell is not flat"),
    ("centroid_no_node.ext", ":2: terminal 'vdd' is no node of the file"),
    ("centroid_missing_group.ext",
     "wrong unit count: HB has 0 of 18, in units of 1 mirror and 1 + 1 cascode records"),
    ("centroid_unplaced.ext", "no cascode on its drain net a_140_118#, so it can't be placed"),
    ("centroid_crossed_on_vcs.ext",
     "has mirror gate pg and cascodes vcs to out, vcs to outb, which make no group"),
    ("centroid_no_diode.ext", "no bias diode on vcq"),
])
def test_check_that_cannot_run_fails(name, message, run):
    status, rows, out, err = run(name)
    assert status == 1 and rows == {}
    assert message in err and len(err.splitlines()) == 1


def test_command_exits_non_zero_without_its_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "dayexcite.centroid",
                             str(tmp_path / "pcore.ext")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and "no such file" in result.stderr


def nmirror(folder, name, capsys):
    status = main(["--block", "nmirror", str(folder / name)])
    out, err = capsys.readouterr()
    rows = {}
    for line in out.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] in ("R", "D", "B", "F", "Q"):
            rows[cells[0]] = [float(cell) for cell in cells[1:]]
    return status, rows, out, err


def test_nmirror_reference_and_diode_sinks_share_a_centroid(folder, capsys):
    status, rows, out, err = nmirror(folder, "nmirror_row.ext", capsys)
    assert status == 0 and err == ""
    assert "over 36 records of the unit stacks, 29 records of shields, trim cell and dummies" in out
    # six unit stacks of 34.5 um pitch centred between R and its right-hand D
    assert rows["R"][1:] == pytest.approx([-17.25, 0, 17.25], abs=1e-3)
    assert rows["D"][1:] == pytest.approx([-17.25, 0, 17.25], abs=1e-3)
    assert rows["F"][1:3] == pytest.approx([-86.25, 0], abs=1e-3)
    assert rows["B"][1:3] == pytest.approx([51.75, 0], abs=1e-3)
    assert rows["Q"][1:3] == pytest.approx([86.25, 0], abs=1e-3)
    assert [rows[kind][0] for kind in "RDBFQ"] == [1, 2, 1, 1, 1]
    assert "R and D are 0.000 um apart" in out


def test_nmirror_swapped_reference_is_caught(folder, capsys):
    status, rows, out, err = nmirror(folder, "nmirror_swap.ext", capsys)
    assert status == 1
    assert rows["R"][1] == pytest.approx(51.75, abs=1e-3)
    assert rows["B"][1] == pytest.approx(-17.25, abs=1e-3)
    assert "R and D do not share a centroid, they are 69.000 um apart" in err


def test_nmirror_missing_unit_fails(folder, capsys):
    status, rows, out, err = nmirror(folder, "nmirror_missing.ext", capsys)
    assert status == 1 and rows == {}
    assert "wrong unit count: D has 1 of 2" in err
