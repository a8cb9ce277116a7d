# ----------------------------------------------------------------------
# test_counting.py: fixed-clock counter scored on a recorded ramp
# ----------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

from auctile import counting
from auctile.counting import CountingError

ROOT  = Path(__file__).resolve().parent.parent
CASE  = ROOT / "tests" / "cases" / "counting" / "ramp.txt"

CLOCK = 194e6
VL    = 0.2
VH    = 1.0
FIRST = 10.5e-9      # first reset pulse rises
FALL  = 100.5e-9     # and falls, so the ramp starts
RISE  = 2010.5e-9    # next reset pulse rises
STEP  = 1e-9
NAMES = ["period_us", "slope_v_per_us", "window_counts", "dnl_lsb", "dnl_lsb", "inl_lsb", "inl_lsb"]


# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

def sample_times(stop=RISE + 20e-9):
    # Steps alternate between 1.3 and 0.7 ns, uneven as a simulator's are
    times, index = [], 0
    while True:
        time = index * STEP + (0.3 * STEP if index % 2 else 0.0)
        if time > stop:
            return times
        times.append(time)
        index += 1


def table(ramp, reset=None, bottom=0.0):
    """Rows of time, vsaw, vl, vh and saw_re around one ramp."""
    rows = []
    for time in sample_times():
        if time < FIRST:
            saw, pulse = 1.3, 0.0
        elif time < FALL or time > RISE:
            saw, pulse = bottom, 1.8
        else:
            saw, pulse = ramp(time), 0.0
        if reset is not None:
            pulse = reset(time, pulse)
        rows.append([time, saw, VL, VH, pulse])
    return rows


def waveform(rows):
    return counting.Waveform(*[list(column) for column in zip(*rows)])


def linear(t_low, counts, clock=CLOCK):
    """Ramp through VL at t_low that takes counts clock periods to reach VH."""
    slope = (VH - VL) / (counts / clock)
    return lambda time: max(0.0, VL + slope * (time - t_low))


def on_phase(periods, phase, clock=CLOCK):
    return (periods + phase) / clock


def write(path, rows, header=" ".join(counting.COLUMNS)):
    lines = [header] + [" ".join(f"{value: .9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(rows, **options):
    found = {}
    for name, value in counting.score(waveform(rows), **options):
        found.setdefault(name, []).append(value)
    return found


def run(capsys, *arguments):
    code = counting.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# ----------------------------------------------------------------------
# Linearity of a ramp
# ----------------------------------------------------------------------

@pytest.mark.parametrize("phase", [0.1, 0.5, 0.9])
def test_linear_ramp_is_linear_to_within_the_clock(phase):
    # 256 counts in the window is 4 a code, so the clock adds at most 0.23 LSB
    found = figures(table(linear(on_phase(80, phase), 256)))
    assert found["window_counts"] == [256]
    assert found["slope_v_per_us"][0] == pytest.approx(0.8 / (256 / CLOCK) * 1e-6, rel=1e-6)
    assert found["period_us"][0] == pytest.approx((RISE - FIRST) * 1e6, rel=1e-6)
    for value in found["dnl_lsb"] + found["inl_lsb"]:
        assert abs(value) <= 0.23


def test_bowed_ramp_against_its_hand_inl():
    a, b = 0.8e6, 0.03e12

    def bowed(time):
        elapsed = time - FALL
        return a * elapsed - b * elapsed ** 2

    # By hand: with a fast clock, code c starts at t_c = t_L + c T / 64,
    # so transition c lies at v(t_c). A parabola lies above its chord
    # through t_1 and t_63 by b (t - t_1)(t_63 - t), largest at the middle
    # t_32, so INL is 0 at the ends and b (31 T / 64)^2 / LSB at code 32.
    # DNL follows the slope, highest at code 1 and lowest at code 62.
    def elapsed_at(level):
        return (a - math.sqrt(a * a - 4 * b * level)) / (2 * b)

    t_low, t_high = elapsed_at(VL), elapsed_at(VH)
    span = t_high - t_low
    level = [a * t - b * t * t for t in (t_low + c * span / 64 for c in range(65))]
    lsb = (level[63] - level[1]) / 62
    inl_high = b * (31 * span / 64) ** 2 / lsb
    dnl_high = (level[2] - level[1]) / lsb - 1
    dnl_low = (level[63] - level[62]) / lsb - 1

    found = figures(table(bowed), clock=1e11)
    assert inl_high > 0.5
    assert found["inl_lsb"] == pytest.approx([0.0, inl_high], abs=0.05)
    assert found["dnl_lsb"] == pytest.approx([dnl_low, dnl_high], abs=0.05)


def test_window_of_62_2_counts_fails_the_dnl_row():
    found = figures(table(linear(on_phase(80, 0.3), 62.2)))
    assert found["window_counts"] == [62]
    assert found["dnl_lsb"][0] < -0.5
    assert found["dnl_lsb"][0] == pytest.approx(-1.0, abs=0.05)


def test_window_of_62_2_counts_holding_63_edges_misses_no_code():
    # The fixed clock's phase decides the count. Past 0.8 of a period the
    # window holds 63 edges, every code is one count wide and only codes 0
    # and 63 are narrow, which DNL over codes 1 to 62 does not see.
    found = figures(table(linear(on_phase(80, 0.9), 62.2)))
    assert found["window_counts"] == [63]
    assert max(abs(value) for value in found["dnl_lsb"]) < 0.05


@pytest.mark.parametrize("phase", [0.3, 0.9])
def test_window_of_62_2_counts_fails_over_the_clock_phases(phase):
    # Some phases leave code 63 to the inputs above VH, which the end-point
    # line refuses. Either way the row cannot pass.
    try:
        found = figures(table(linear(on_phase(80, phase), 62.2)), phases=8)
    except counting.CountingError:
        return
    assert found["dnl_lsb"][0] == pytest.approx(-1.0, abs=0.05)


@pytest.mark.parametrize("phase", [0.1, 0.5, 0.9])
def test_linear_ramp_over_the_clock_phases(phase):
    found = figures(table(linear(on_phase(80, phase), 256)), phases=8)
    for value in found["dnl_lsb"] + found["inl_lsb"]:
        assert abs(value) <= 0.23


def test_edges_at_a_phase():
    # edges at (n + 0.25) / clock: 1.25 and 2.25 in (1.0, 2.5]
    assert counting.edges_between(1.0 / CLOCK, 2.5 / CLOCK, CLOCK, 0.25) == 2
    assert counting.edges_between(1.0 / CLOCK, 2.2 / CLOCK, CLOCK, 0.25) == 1


def test_no_clock_phase_fails():
    with pytest.raises(counting.CountingError):
        figures(table(linear(on_phase(80, 0.5), 256)), phases=0)


@pytest.mark.parametrize("phases, passes", [("1", True), ("0", False)])
def test_phase_count_on_the_command_line(tmp_path, capsys, phases, passes):
    path = write(tmp_path / "ramp.txt", table(linear(on_phase(80, 0.5), 256)))
    if passes:
        assert run(capsys, path, "--phases", phases)[0] == 0
    else:
        with pytest.raises(SystemExit):
            run(capsys, path, "--phases", phases)


# ----------------------------------------------------------------------
# Worst values
# ----------------------------------------------------------------------

def steps_from(widths):
    steps = [None, 0.0]
    for width in widths:
        steps.append(steps[-1] + 1.0 + width)
    return steps


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_dnl_and_inl_are_picked_in_either_order(reverse):
    deviation = [0.0] * 62
    deviation[4], deviation[19], deviation[39] = -0.3, 0.4, -0.1
    if reverse:
        deviation.reverse()
    dnl, inl = counting.linearity(steps_from(deviation))
    assert counting.extremes(dnl) == pytest.approx((-0.3, 0.4))
    assert counting.extremes(inl) == pytest.approx((-0.1, 0.3) if reverse else (-0.3, 0.1))


def test_extremes_of_nothing_fail():
    with pytest.raises(CountingError):
        counting.extremes([])


# ----------------------------------------------------------------------
# Counter and codes
# ----------------------------------------------------------------------

def test_edges_count_the_end_and_not_the_start():
    assert counting.edges_between(0.5, 3.0, clock=1.0) == 3
    assert counting.edges_between(1.0, 3.0, clock=1.0) == 2


@pytest.mark.parametrize("count_in, count_window, expected", [
    (0, 62, 0), (30, 62, 30), (31, 62, 32), (61, 62, 62), (62, 62, 63), (256, 256, 63),
])
def test_code_saturates_at_63(count_in, count_window, expected):
    assert counting.code(count_in, count_window) == expected


def test_window_without_an_edge_fails():
    with pytest.raises(CountingError, match="no clock edge"):
        counting.code(0, 0)


@pytest.mark.parametrize("offset, expected", [
    (-1e-6, (0, counting.FLAG_L)), (0.0, (0, None)),
])
def test_input_at_and_below_vl(offset, expected):
    shape = waveform(table(linear(on_phase(80, 0.5), 256)))
    ramp = counting.clean_ramp(shape)
    assert counting.convert(shape, ramp, ramp.v_low + offset) == expected


@pytest.mark.parametrize("offset, expected", [
    (1e-6, (63, counting.FLAG_H)), (0.0, (63, None)),
])
def test_input_at_and_above_vh(offset, expected):
    shape = waveform(table(linear(on_phase(80, 0.5), 256)))
    ramp = counting.clean_ramp(shape)
    assert counting.convert(shape, ramp, ramp.v_high + offset) == expected


def test_a_ramp_that_dips_is_taken_at_its_first_arrival():
    rows = [[0.0, 0.0], [1.0, 0.5], [2.0, 0.4], [3.0, 0.6]]
    shape = counting.Waveform(*[list(column) for column in zip(*rows)], [0.0] * 4, [1.0] * 4, [0.0] * 4)
    ramp = counting.Ramp(0.0, 3.0, 3.0, 0.0, 3.0, 0.0, 0.6)
    assert counting.crossing_times(shape, ramp, [0.25, 0.45, 0.5, 0.55]) == pytest.approx([0.5, 0.9, 1.0, 2.75])


def test_missing_codes_take_zero_width():
    levels = [0.1 * k for k in range(64)]
    output = [k for k in range(64) if k != 31] + [63]
    steps = counting.transitions(levels, output)
    assert steps[31] == steps[32] == pytest.approx(3.1)
    dnl, _ = counting.linearity(steps)
    assert min(dnl) == pytest.approx(-1.0, abs=0.05)


@pytest.mark.parametrize("top", [62, 0])
def test_transitions_without_code_1_or_63_fail(top):
    with pytest.raises(CountingError, match="end-point line"):
        counting.transitions([0.1 * k for k in range(64)], [min(k, top) for k in range(64)])


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

def stop_at(top, pulse=0.0):
    """Ramp that ends below VH, with its last sample set to top and pulse."""
    rows = table(linear(on_phase(80, 0.5), 330))
    last = max(index for index, row in enumerate(rows) if row[4] == 0.0)
    rows[last][1] = top
    rows[last][4] = pulse
    return rows


@pytest.mark.parametrize("top, pulse, passes", [
    (VH, 0.0, True), (VH - 1e-6, 0.0, False), (VH, 0.9, True), (VH, 0.95, False),
], ids=["VH in the last sample", "short of VH", "VH as SAW_RE rises", "VH after SAW_RE rises"])
def test_ramp_must_reach_vh_by_the_next_reset(top, pulse, passes):
    # At 0.9 V, half of 1.8 V, SAW_RE rises at the sample where vsaw
    # reaches VH, and at 0.95 V just before it
    rows = stop_at(top, pulse)
    if passes:
        assert figures(rows)["window_counts"]
    else:
        with pytest.raises(CountingError, match="through VH"):
            counting.score(waveform(rows))


@pytest.mark.parametrize("height, passes", [(0.89, True), (0.91, False)])
def test_reset_threshold_is_half_the_highest_pulse(height, passes):
    # A glitch on SAW_RE before the first pulse counts as a pulse only
    # above 0.9 V, half of 1.8 V
    def glitch(time, pulse):
        return height if 4e-9 < time < 6e-9 else pulse

    rows = table(linear(on_phase(80, 0.5), 256), reset=glitch)
    if passes:
        assert figures(rows)["window_counts"] == [256]
    else:
        with pytest.raises(CountingError, match="VL"):
            counting.score(waveform(rows))


def test_ramp_that_never_reaches_code_63_fails():
    # Comes within 0.1 uV of VH by 0.8 us and creeps over it at 1.3 us, so
    # every input crosses in the first half of the window
    def creep(time):
        return min(VH - 1e-7, max(0.0, 2e6 * (time - 300e-9))) + 0.1 * (time - 300e-9)

    with pytest.raises(CountingError, match="code 63"):
        counting.score(waveform(table(creep)))


def test_ramp_whose_codes_1_and_63_start_together_fails():
    # Creeps through VL and stays under the lowest input until it jumps
    # past VH between two clock edges, so every input reads 63
    def late(time):
        return VL - 1e-6 + 50 * (time - 300e-9) if time < 1.9e-6 else VH + 0.1

    with pytest.raises(CountingError, match="end-point line"):
        counting.score(waveform(table(late)))


@pytest.mark.parametrize("inputs, passes", [(64, True), (63, False)])
def test_fewest_inputs(tmp_path, capsys, inputs, passes):
    path = write(tmp_path / "ramp.txt", table(linear(on_phase(80, 0.5), 256)))
    if passes:
        code, out, _ = run(capsys, path, "--inputs", inputs)
        assert code == 0 and "dnl_lsb = " in out
    else:
        with pytest.raises(SystemExit) as raised:
            run(capsys, path, "--inputs", inputs)
        assert raised.value.code != 0
        assert capsys.readouterr().out == ""


@pytest.mark.parametrize("clock", ["0", "-194e6", "nan"])
def test_clock_must_be_positive(capsys, clock):
    with pytest.raises(SystemExit) as raised:
        run(capsys, CASE, "--clock", clock)
    assert raised.value.code != 0
    assert capsys.readouterr().out == ""


# ----------------------------------------------------------------------
# Refused files
# ----------------------------------------------------------------------

def ramp_lines():
    return CASE.read_text().splitlines()


def edited(lines, index, replacement):
    lines = list(lines)
    lines[index] = replacement
    return "\n".join(lines) + "\n"


BAD_FILES = {
    "empty":              ("", "empty"),
    "blank":              ("\n  \n", "empty"),
    "header only":        (ramp_lines()[0] + "\n", "fewer than two"),
    "no header":          ("\n".join(ramp_lines()[1:]) + "\n", "header"),
    "wrong header":       (edited(ramp_lines(), 0, ramp_lines()[0].replace("v(vh)", "v(vr)")), "header"),
    "bad line":           (edited(ramp_lines(), 40, "Circuit: counting loop"), "line 41"),
    "not a number":       (edited(ramp_lines(), 40, ramp_lines()[40].replace("e-01", "e-0x", 1)), "not a number"),
    "underscore":         (edited(ramp_lines(), 40, " 1_0" + ramp_lines()[40][4:]), "not a number"),
    "not finite":         (edited(ramp_lines(), 40, ramp_lines()[40].replace(ramp_lines()[40].split()[1], "nan")),
                           "not a number"),
    "missing column":     (edited(ramp_lines(), 40, " ".join(ramp_lines()[40].split()[:4])), "4 values"),
    "extra column":       (edited(ramp_lines(), 40, ramp_lines()[40] + " 1.0"), "6 values"),
    "time repeated":      (edited(ramp_lines(), 40, ramp_lines()[39]), "does not increase"),
    "truncated":          ("\n".join(ramp_lines()[:60]) + "\n", "no SAW_RE rising edge after"),
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_garbled_file_fails(tmp_path, capsys, case):
    text, reason = BAD_FILES[case]
    path = tmp_path / "ramp.txt"
    path.write_text(text)
    code, out, err = run(capsys, path)
    assert code != 0
    assert out == ""
    assert str(path) in err and reason in err


def test_missing_file_fails(tmp_path, capsys):
    code, out, err = run(capsys, tmp_path / "absent.txt")
    assert code != 0 and out == ""
    assert "absent.txt" in err and "cannot be read" in err


def test_folder_fails(tmp_path, capsys):
    code, out, err = run(capsys, tmp_path)
    assert code != 0 and out == ""
    assert "cannot be read" in err


def test_binary_file_fails(tmp_path, capsys):
    path = tmp_path / "ramp.raw"
    path.write_bytes(b"\xff\xfe\x00binary")
    code, out, err = run(capsys, path)
    assert code != 0 and out == ""
    assert "not a text file" in err


def never_falls(time, pulse):
    return 1.8 if time > FIRST else 0.0


def single_pulse(time, pulse):
    return 0.0 if time > RISE else pulse


def no_pulse(time, pulse):
    return 0.0


@pytest.mark.parametrize("ramp, reset, bottom, reason", [
    (linear(on_phase(80, 0.5), 256), no_pulse, 0.0, "no reset pulse"),
    (linear(on_phase(80, 0.5), 256), never_falls, 0.0, "never ends"),
    (linear(on_phase(80, 0.5), 256), single_pulse, 0.0, "no SAW_RE rising edge after"),
    (lambda time: VL + 0.01 + (time - FALL) * 0.5e6, None, VL + 0.01, "through VL"),
    (linear(on_phase(80, 0.5), 400), None, 0.0, "through VH"),
], ids=["no pulse", "pulse never ends", "no next pulse", "starts above VL", "stops below VH"])
def test_no_whole_clean_ramp_fails(tmp_path, capsys, ramp, reset, bottom, reason):
    path = write(tmp_path / "ramp.txt", table(ramp, reset, bottom))
    code, out, err = run(capsys, path)
    assert code != 0 and out == ""
    assert str(path) in err and reason in err


def test_ramp_after_a_pulse_open_at_the_start():
    # A pulse already high at time zero is not complete, so the ramp after
    # the next pulse is taken
    def open_first(time, pulse):
        return 1.8 if time < 5e-9 else pulse

    found = figures(table(linear(on_phase(80, 0.5), 256), reset=open_first))
    assert found["period_us"][0] == pytest.approx((RISE - FIRST) * 1e6, rel=1e-6)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_case_file_end_to_end():
    result = subprocess.run([sys.executable, "-m", "auctile.counting", str(CASE)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES
    values = [float(line.split(" = ")[1]) for line in lines]
    assert values[0] == pytest.approx(2.0, rel=1e-3)
    assert values[1] == pytest.approx(0.606, rel=1e-3)
    assert values[2] == 256
    assert all(abs(value) <= 0.23 for value in values[3:])


def test_case_file_has_the_ngspice_header():
    # wr_vecnames writes each name left-aligned in 15 places after a space
    assert ramp_lines()[0] == "".join(f" {name:<15}" for name in counting.COLUMNS)
