import os

import pytest

from dayexcite.convergence import group, main, table, tally
from dayexcite.data import DataError

from test_crossings import ngspice_log


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("decks")
    return {name: ngspice_log(f"operating_point_{name}", folder)
            for name in ("clean", "source", "transient")}


def place(root, where, text, took=0):
    path = root / where
    path.parent.mkdir(parents=True, exist_ok=True)
    deck = path.parent / "run.sp"
    deck.write_text("* deck\n")
    path.write_text(text)
    os.utime(deck, (1000, 1000))
    os.utime(path, (1000 + took, 1000 + took))


def test_counts_each_bench_and_fault(tmp_path, logs):
    place(tmp_path, "spec/match/tt_sample_1/run.log", logs["clean"], took=20)
    place(tmp_path, "spec/match/tt_sample_2/run.log", logs["transient"], took=22)
    place(tmp_path, "spec/trim/tt/run.log", logs["source"], took=30)
    place(tmp_path, "spec/model/tt/transistor_sweep.log", logs["transient"], took=40)
    place(tmp_path, "spec/model/tt/command.log", "fitted 9 parameters\n", took=65)
    place(tmp_path, "faults/trim_bits/spec/trim/tt/run.log", logs["clean"], took=31)
    counts = tally(tmp_path)
    assert counts == {
        "match": {"logs": 2, "gmin": 1, "source": 1, "transient": 1, "failed": 0,
                  "seconds": 42},
        "trim": {"logs": 1, "gmin": 1, "source": 1, "transient": 0, "failed": 0,
                 "seconds": 30},
        "model": {"logs": 1, "gmin": 1, "source": 1, "transient": 1, "failed": 0,
                  "seconds": 65},
        "faults/trim_bits/trim": {"logs": 1, "gmin": 0, "source": 0, "transient": 0,
                                  "failed": 0, "seconds": 31},
    }
    text, total = table(counts)
    assert total == {"logs": 5, "gmin": 3, "source": 3, "transient": 2, "failed": 0,
                     "seconds": 168}
    assert text.splitlines()[-1].split() == ["all", "5", "3", "3", "2", "0", "168"]


def test_totals_do_not_depend_on_order(tmp_path, logs):
    place(tmp_path, "a/spec/trim/tt/run.log", logs["transient"])
    place(tmp_path, "a/spec/trim/slow_cold/run.log", logs["clean"])
    place(tmp_path, "b/spec/trim/tt/run.log", logs["clean"])
    place(tmp_path, "b/spec/trim/slow_cold/run.log", logs["transient"])
    assert tally(tmp_path / "a") == tally(tmp_path / "b")


def test_folder_without_logs_fails(tmp_path):
    place(tmp_path, "spec/trim/tt/command.log", "no simulator here\n")
    with pytest.raises(DataError, match="no ngspice log"):
        tally(tmp_path)
    with pytest.raises(SystemExit, match="no ngspice log"):
        main([str(tmp_path)])


def test_log_cut_short_fails(tmp_path, logs):
    text = logs["transient"]
    place(tmp_path, "spec/trim/tt/run.log", text[:text.index("Note: Transient op started") + 30])
    with pytest.raises(DataError, match="never ends"):
        tally(tmp_path)


def test_log_outside_a_bench_fails(tmp_path, logs):
    place(tmp_path, "stray/run.log", logs["clean"])
    with pytest.raises(DataError, match="not under a spec folder"):
        group(tmp_path / "stray/run.log", tmp_path)
    place(tmp_path, "spec/run.log", logs["clean"])
    with pytest.raises(DataError, match="no run folder"):
        group(tmp_path / "spec/run.log", tmp_path)


def test_transient_fallback_in_a_guarded_bench_fails(tmp_path, logs, capsys):
    place(tmp_path, "spec/trim/tt/run.log", logs["clean"])
    place(tmp_path, "spec/match/tt/run.log", logs["transient"])
    place(tmp_path, "faults/trim_bits/spec/trim/tt/run.log", logs["transient"])
    main([str(tmp_path), "--no-transient", "trim"])
    assert "faults/trim_bits/trim" in capsys.readouterr().out
    place(tmp_path, "spec/trim/slow_cold/run.log", logs["transient"])
    with pytest.raises(SystemExit, match="transient fallback.*: trim$"):
        main([str(tmp_path), "--no-transient", "trim"])
