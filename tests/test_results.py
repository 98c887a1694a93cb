from pathlib import Path

import pytest

from dayexcite.results import main

CASES = Path(__file__).parent / "cases"


def test_array_rows_come_from_its_own_configuration(capsys):
    main(["--config", "signoff/pcore.toml", str(CASES / "results_array.csv")])
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert lines[2] == ("| flatness | at most 0.2 | % of 20 uA | 0.02 | 0.07 (fast_cold) "
                        "| tt, fast_cold | layout |")


def test_whole_source_rows_by_default(capsys):
    main([str(CASES / "results_array.csv")])
    out = capsys.readouterr().out
    assert "| flatness_low | at most 0.2 | % of 20 uA | not run | not measured | none | none |" in out
    assert "| flatness |" not in out


def test_missing_values_fail(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        main([str(tmp_path / "values.csv")])


def test_a_zero_limit_picks_the_nearest_sample(capsys):
    main([str(CASES / "results_trim_samples.csv")])
    out = capsys.readouterr().out
    assert ("| trim_monotonic | at least 0 | % | 0.0496 to 0.0891 (3 samples) | 0.0496 (tt) | tt "
            "| schematic |") in out


def test_a_row_with_a_bench_setting_reads_its_corners(capsys):
    main([str(CASES / "results_pair.csv")])
    out = capsys.readouterr().out
    assert ("| pair_stability | at least 45 | deg | 81.8 | 80.6 (slow_cold) | tt, slow_cold, "
            "fast_hot | configured |") in out
