# ----------------------------------------------------------------------
# test_startup.py: start-up time from recorded cases
# ----------------------------------------------------------------------

import pytest

from auctile import startup
from auctile.startup import StartupError

VDD = 1.8


def case(rise, edges, width=50e-9, end=None):
    """Rows of time, VDD and SAW_RE: VDD ramps to VDD by rise, pulses start at edges."""
    times = {0.0, rise}
    for edge in edges:
        times |= {edge - 1e-9, edge, edge + width, edge + width + 1e-9}
    times.add(end if end is not None else max(edges, default=rise) + 1e-6)
    rows = []
    for t in sorted(times):
        vdd = VDD * min(1.0, t / rise)
        high = any(edge <= t <= edge + width for edge in edges)
        rows.append((t, vdd, vdd if high else 0.0))
    return rows


def text(rows, header=" ".join(startup.COLUMNS)):
    return "\n".join([header] + [" ".join(f"{value: .9e}" for value in row) for row in rows]) + "\n"


def figure(rows):
    return startup.startup_time(startup.parse(text(rows)))


# ----------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------

def test_first_whole_period_after_vdd_settles():
    # VDD settles at 1 us; the period from 1.5 to 3.5 us ends 2.5 us later
    assert figure(case(1e-6, [0.5e-6, 1.5e-6, 3.5e-6, 5.5e-6])) == pytest.approx(2.5e-6, rel=1e-3)


def test_a_period_started_before_vdd_settles_is_not_counted():
    assert figure(case(1e-6, [0.2e-6, 2.2e-6, 4.2e-6])) == pytest.approx(3.2e-6, rel=1e-3)


@pytest.mark.parametrize("period, passes", [(2.39e-6, True), (2.41e-6, False), (1.61e-6, True), (1.59e-6, False)])
def test_band_edges(period, passes):
    rows = case(1e-6, [1.1e-6, 1.1e-6 + period])
    if passes:
        assert figure(rows) == pytest.approx(0.1e-6 + period, rel=1e-3)
    else:
        with pytest.raises(StartupError):
            figure(rows)


def test_short_periods_are_skipped_until_one_is_in_the_band():
    edges = [1.2e-6, 1.7e-6, 2.2e-6, 4.2e-6]
    assert figure(case(1e-6, edges)) == pytest.approx(3.2e-6, rel=1e-3)


def test_a_loop_that_never_pulses_fails():
    with pytest.raises(StartupError, match="no period"):
        figure(case(1e-6, []))


def test_vdd_that_never_rises_fails():
    rows = [(t, 0.0, 0.0) for t in (0.0, 1e-6, 2e-6)]
    with pytest.raises(StartupError):
        figure(rows)


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

def write_cases(folder, count):
    for index in range(count):
        (folder / f"startup_1u_0_{index}.txt").write_text(text(case(1e-6, [1.5e-6, 3.5e-6 + index * 0.1e-6])))


def test_command_line_prints_every_case(tmp_path, capsys):
    write_cases(tmp_path, 2)
    assert startup.main([str(tmp_path), "--cases", "2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["startup_us", "startup_us"]
    assert [float(line.split(" = ")[1]) for line in lines] == pytest.approx([2.5, 2.6], rel=1e-3)


@pytest.mark.parametrize("count", [1, 3])
def test_a_missing_or_extra_case_fails(tmp_path, capsys, count):
    write_cases(tmp_path, count)
    assert startup.main([str(tmp_path), "--cases", "2"]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("body", [
    "",
    "time v(vdd)\n0 0\n",
    "time v(vdd) v(saw_re)\n0 0 0\n1e-6 1.8\n",
    "time v(vdd) v(saw_re)\n0 0 0\n1e-6 1.8 x\n",
    "time v(vdd) v(saw_re)\n0 0 0\n0 1.8 0\n",
    "time v(vdd) v(saw_re)\n0 0 0\n",
])
def test_garbled_case_fails(tmp_path, capsys, body):
    (tmp_path / "startup_1u_0_0.txt").write_text(body)
    assert startup.main([str(tmp_path), "--cases", "1"]) == 1
    assert capsys.readouterr().out == ""
