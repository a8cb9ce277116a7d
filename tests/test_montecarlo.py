# ----------------------------------------------------------------------
# test_montecarlo.py: offset statistics of many-seed runs
# ----------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from auctile import montecarlo
from auctile.montecarlo import MonteCarloError

RUN = Path(__file__).resolve().parent / "cases" / "montecarlo" / "run"


def copied(tmp_path):
    target = tmp_path / "run"
    shutil.copytree(RUN, target)
    return target


def test_three_samples_by_hand():
    values = montecarlo.collect(RUN)
    assert values == {"low": [1.0, 3.0, 2.0], "mid": [2.0, 2.0, 2.0], "high": [-1.0, -3.0, -2.0]}
    row = montecarlo.summary(values["low"])
    assert row["mean"] == pytest.approx(2.0)
    assert row["sigma"] == pytest.approx(1.0)
    assert row["figure"] == pytest.approx(5.0)


def test_negative_mean_counts_by_its_magnitude():
    row = montecarlo.summary([-1.0, -3.0, -2.0])
    assert row["figure"] == pytest.approx(5.0)


@pytest.mark.parametrize("values", [[1.0, 5.0, 3.0], [5.0, 1.0, 3.0]])
def test_least_and_greatest_in_either_order(values):
    row = montecarlo.summary(values)
    assert (row["least"], row["greatest"]) == (1.0, 5.0)


def test_report_holds_a_row_for_each_level():
    text = montecarlo.report({"tt": RUN}, "make mc", "abc1234", "2026-12-21")
    assert "abc1234" in text and "make mc" in text
    rows = [line for line in text.splitlines() if line.startswith("tt ")]
    assert [row.split()[1] for row in rows] == ["low", "mid", "high"]
    assert rows[0].split()[5] == "5.00"


def test_a_missing_figure_fails(tmp_path):
    run = copied(tmp_path)
    log = run / "tt_vdd_1.62_sample_2" / "run.log"
    log.write_text(log.read_text().replace("offset_mid_mv = 2.0\n", ""))
    with pytest.raises(MonteCarloError, match="sample_2/run.log: no offset_mid_mv"):
        montecarlo.collect(run)


@pytest.mark.parametrize("value", ["2.0.1", "nan", "inf"])
def test_a_garbled_figure_fails(tmp_path, value):
    run = copied(tmp_path)
    log = run / "tt_vdd_1.62_sample_1" / "run.log"
    log.write_text(log.read_text().replace("offset_low_mv = 1.0", f"offset_low_mv = {value}"))
    with pytest.raises(MonteCarloError, match="sample_1/run.log: offset_low_mv"):
        montecarlo.collect(run)


def test_a_figure_printed_twice_fails(tmp_path):
    run = copied(tmp_path)
    log = run / "tt_vdd_1.62_sample_3" / "run.log"
    log.write_text(log.read_text() + "offset_high_mv = 4.0\n")
    with pytest.raises(MonteCarloError, match="printed twice"):
        montecarlo.collect(run)


def test_the_nominal_run_beside_the_samples_is_left_out(tmp_path):
    run = copied(tmp_path)
    nominal = run / "tt_vdd_1.62"
    nominal.mkdir()
    (nominal / "run.log").write_text("offset_low_mv = 90.0\noffset_mid_mv = 90.0\noffset_high_mv = 90.0\n")
    assert montecarlo.collect(run) == montecarlo.collect(RUN)
    assert len(montecarlo.collect(run)["low"]) == 3


def test_a_folder_without_logs_fails(tmp_path):
    with pytest.raises(MonteCarloError, match="no sample run logs"):
        montecarlo.collect(tmp_path)


def test_one_sample_has_no_sigma():
    with pytest.raises(MonteCarloError, match="at least 2"):
        montecarlo.summary([1.0])


def test_main_writes_the_report(tmp_path):
    out = tmp_path / "mc.rst"
    assert montecarlo.main(["--run", f"tt={RUN}", "--command", "make mc", "--revision", "abc1234",
                            "--date", "2026-12-21", "--out", str(out)]) == 0
    assert "tt       low" in out.read_text()


def test_main_refuses_a_run_without_corner(tmp_path, capsys):
    assert montecarlo.main(["--run", str(RUN), "--command", "c", "--revision", "r", "--date", "d",
                            "--out", str(tmp_path / "mc.rst")]) == 1
    assert "not CORNER=FOLDER" in capsys.readouterr().err
