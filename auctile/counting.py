# ----------------------------------------------------------------------
# counting.py: fixed-clock counter scored on a recorded ramp
# ----------------------------------------------------------------------
# Runs under the system python as a sign-off post script, so it uses the
# standard library alone.

import argparse
import bisect
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CLOCK_HZ  = 194e6
INPUTS    = 4096
PHASES    = 8         # clock phases against the ramp, evenly spread
FEWEST    = 64        # inputs needed to place one in each code
CODES     = 64
TOP_CODE  = CODES - 1
FLAG_L    = "FLAG_L"
FLAG_H    = "FLAG_H"

# Column names as ngspice writes them with wr_vecnames
COLUMNS   = ("time", "v(vsaw)", "v(vl)", "v(vh)", "v(saw_re)")
NUMBER    = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class CountingError(Exception):
    pass


@dataclass
class Waveform:
    time:  list
    vsaw:  list
    vl:    list
    vh:    list
    reset: list
    name:  str = "waveform"


@dataclass
class Ramp:
    start:  float     # falling edge of the first complete reset pulse
    end:    float     # next rising edge
    period: float
    t_low:  float     # V_SAW_L crossing
    t_high: float     # V_SAW_H crossing
    v_low:  float
    v_high: float

    @property
    def slope(self):
        return (self.v_high - self.v_low) / (self.t_high - self.t_low)


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def parse_waveform(text, name="waveform"):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise CountingError(f"{name}: empty file")

    header_line, header = lines[0]
    names = [word.lower() for word in header]
    if names != list(COLUMNS):
        raise CountingError(f"{name}: line {header_line}: header is {' '.join(header)!r}, "
                            f"expected {' '.join(COLUMNS)!r}")

    columns = [[] for _ in COLUMNS]
    for number, words in lines[1:]:
        if len(words) != len(COLUMNS):
            raise CountingError(f"{name}: line {number}: {len(words)} values, expected {len(COLUMNS)}")
        for column, word in zip(columns, words):
            if not NUMBER.match(word):
                raise CountingError(f"{name}: line {number}: {word!r} is not a number")
            value = float(word)
            if not math.isfinite(value):
                raise CountingError(f"{name}: line {number}: {word!r} is not finite")
            column.append(value)
        if len(columns[0]) > 1 and columns[0][-1] <= columns[0][-2]:
            raise CountingError(f"{name}: line {number}: time {words[0]} does not increase")

    if len(columns[0]) < 2:
        raise CountingError(f"{name}: fewer than two samples")
    return Waveform(*columns, name=name)


def read_waveform(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CountingError(f"{path}: cannot be read ({error.strerror or error})")
    except UnicodeDecodeError:
        raise CountingError(f"{path}: cannot be read (not a text file)")
    return parse_waveform(text, str(path))


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

def interpolate(times, values, t):
    """Value at time t, linear between the samples around it."""
    index = bisect.bisect_right(times, t) - 1
    index = min(max(index, 0), len(times) - 2)
    t0, t1 = times[index], times[index + 1]
    v0, v1 = values[index], values[index + 1]
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0)


def level_time(t0, t1, d0, d1):
    """Time at which a difference going from d0 to d1 passes zero."""
    return t0 + (t1 - t0) * (0.0 - d0) / (d1 - d0)


def reset_edges(waveform):
    """Rising and falling edges of SAW_RE through half of its largest value."""
    top = max(waveform.reset)
    if top <= 0.0:
        raise CountingError(f"{waveform.name}: SAW_RE never rises above 0 V, so it has no reset pulse")
    threshold = top / 2
    times, values = waveform.time, waveform.reset

    edges = []
    for index in range(len(times) - 1):
        was_low = values[index] < threshold
        is_low = values[index + 1] < threshold
        if was_low != is_low:
            time = level_time(times[index], times[index + 1], values[index] - threshold,
                              values[index + 1] - threshold)
            edges.append((time, was_low))
    return edges


def rising_crossing(waveform, levels, after, before):
    """First time in [after, before] at which vsaw rises through a level waveform."""
    times, vsaw = waveform.time, waveform.vsaw
    first = max(bisect.bisect_right(times, after) - 1, 0)
    for index in range(first, len(times) - 1):
        if times[index] > before:
            break
        d0 = vsaw[index] - levels[index]
        d1 = vsaw[index + 1] - levels[index + 1]
        if d0 < 0.0 <= d1:
            crossing = level_time(times[index], times[index + 1], d0, d1)
            if crossing > before:
                break
            if crossing >= after:
                return crossing
    return None


def clean_ramp(waveform):
    """The ramp after the first complete reset pulse, up to the next one."""
    edges = reset_edges(waveform)
    rises = [time for time, rising in edges if rising]
    if not rises:
        raise CountingError(f"{waveform.name}: SAW_RE has no rising edge")
    first_rise = rises[0]
    falls = [time for time, rising in edges if not rising and time > first_rise]
    if not falls:
        raise CountingError(f"{waveform.name}: the first reset pulse never ends, so there is no complete pulse")
    start = falls[0]
    later = [time for time in rises if time > start]
    if not later:
        raise CountingError(f"{waveform.name}: no SAW_RE rising edge after the ramp starting at "
                            f"{start * 1e6:.6g} us, so the ramp is not whole")
    end = later[0]

    t_low = rising_crossing(waveform, waveform.vl, start, end)
    if t_low is None:
        raise CountingError(f"{waveform.name}: vsaw does not rise through VL between "
                            f"{start * 1e6:.6g} and {end * 1e6:.6g} us")
    t_high = rising_crossing(waveform, waveform.vh, t_low, end)
    if t_high is None:
        raise CountingError(f"{waveform.name}: vsaw does not rise through VH between "
                            f"{t_low * 1e6:.6g} and {end * 1e6:.6g} us")

    v_low = interpolate(waveform.time, waveform.vl, t_low)
    v_high = interpolate(waveform.time, waveform.vh, t_high)
    if not t_high > t_low:
        raise CountingError(f"{waveform.name}: vsaw crosses VL and VH at the same time")
    if not v_high > v_low:
        raise CountingError(f"{waveform.name}: VH ({v_high:.6g} V) is not above VL ({v_low:.6g} V)")
    return Ramp(start, end, end - first_rise, t_low, t_high, v_low, v_high)


def crossing_times(waveform, ramp, levels):
    """First time from the VL crossing at which vsaw reaches each level.

    The levels must be ascending and inside the window. A ramp that dips
    is taken at its first arrival, which is where the comparator fires.
    """
    times, vsaw = waveform.time, waveform.vsaw
    found = []
    highest = ramp.v_low
    last_time, last_value = ramp.t_low, ramp.v_low
    index = bisect.bisect_right(times, ramp.t_low)
    while len(found) < len(levels):
        if index >= len(times):
            raise CountingError(f"{waveform.name}: vsaw never reaches {levels[len(found)]:.6g} V")
        time, value = times[index], vsaw[index]
        while len(found) < len(levels) and levels[len(found)] <= value:
            level = levels[len(found)]
            if level <= highest:
                found.append(ramp.t_low)
            else:
                found.append(level_time(last_time, time, last_value - level, value - level))
        highest = max(highest, value)
        last_time, last_value = time, value
        index += 1
    return found


# ----------------------------------------------------------------------
# Counter
# ----------------------------------------------------------------------

def edges_between(start, end, clock=CLOCK_HZ, phase=0.0):
    """Clock edges (n + phase) / clock in (start, end]."""
    return math.floor(end * clock - phase) - math.floor(start * clock - phase)


def code(count_in, count_window):
    if count_window <= 0:
        raise CountingError("the window holds no clock edge")
    return min(TOP_CODE, (CODES * count_in) // count_window)


def window_counts(ramp, clock=CLOCK_HZ, phase=0.0):
    return edges_between(ramp.t_low, ramp.t_high, clock, phase)


def convert(waveform, ramp, level, clock=CLOCK_HZ):
    """Code and flag of one input level."""
    if level < ramp.v_low:
        return 0, FLAG_L
    if level > ramp.v_high:
        return TOP_CODE, FLAG_H
    crossing = crossing_times(waveform, ramp, [level])[0]
    return code(edges_between(ramp.t_low, crossing, clock), window_counts(ramp, clock)), None


def input_levels(ramp, count=INPUTS):
    span = ramp.v_high - ramp.v_low
    return [ramp.v_low + (k + 0.5) / count * span for k in range(count)]


def codes(waveform, ramp, levels, clock=CLOCK_HZ, phase=0.0):
    count_window = window_counts(ramp, clock, phase)
    return [code(edges_between(ramp.t_low, crossing, clock, phase), count_window)
            for crossing in crossing_times(waveform, ramp, levels)]


# ----------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------

def transitions(levels, output):
    """Lowest level giving each code c or above, for c = 1 to 63.

    The list is indexed by code, and entry 0 is None. A missing code
    takes the transition of the next code up, so its width is zero.
    """
    found = [None] * CODES
    for level, value in sorted(zip(levels, output)):
        for target in range(1, value + 1):
            if found[target] is None:
                found[target] = level
    missing = [target for target in (1, TOP_CODE) if found[target] is None]
    if missing:
        raise CountingError(f"no input reaches code {' or '.join(map(str, missing))}, "
                            f"so the end-point line is undefined")
    return found


def linearity(steps):
    """DNL and INL of codes 1 to 62 against the end-point line, in LSB."""
    lsb = (steps[TOP_CODE] - steps[1]) / (TOP_CODE - 1)
    if not lsb > 0.0:
        raise CountingError("codes 1 and 63 start at the same input, so the end-point line is undefined")
    dnl = [(steps[c + 1] - steps[c]) / lsb - 1.0 for c in range(1, TOP_CODE)]
    inl = [(steps[c] - steps[1]) / lsb - (c - 1) for c in range(1, TOP_CODE)]
    return dnl, inl


def extremes(values):
    """Most negative and most positive value."""
    if not values:
        raise CountingError("no values to take extremes of")
    return min(values), max(values)


def score(waveform, clock=CLOCK_HZ, inputs=INPUTS, phases=1):
    """Figures of one clean ramp, in the order they are printed.

    The counter's clock runs free of the ramp, so DNL and INL are the
    extremes over clock phases spread evenly across one period.
    """
    if phases < 1:
        raise CountingError(f"{waveform.name}: {phases} clock phases, at least 1 is needed")
    ramp = clean_ramp(waveform)
    levels = input_levels(ramp, inputs)
    dnl, inl = [], []
    for step in range(phases):
        try:
            steps = transitions(levels, codes(waveform, ramp, levels, clock, step / phases))
            phase_dnl, phase_inl = linearity(steps)
        except CountingError as error:
            raise CountingError(f"{waveform.name}: {error}")
        dnl += phase_dnl
        inl += phase_inl
    dnl_low, dnl_high = extremes(dnl)
    inl_low, inl_high = extremes(inl)
    return [
        ("period_us",      ramp.period * 1e6),
        ("slope_v_per_us", ramp.slope * 1e-6),
        ("window_counts",  window_counts(ramp, clock)),
        ("dnl_lsb",        dnl_low),
        ("dnl_lsb",        dnl_high),
        ("inl_lsb",        inl_low),
        ("inl_lsb",        inl_high),
    ]


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def positive_hertz(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0.0):
        raise argparse.ArgumentTypeError(f"{text} is not a positive frequency")
    return value


def input_count(text):
    value = int(text)
    if value < FEWEST:
        raise argparse.ArgumentTypeError(f"{text} inputs cannot resolve {CODES} codes, at least {FEWEST} are needed")
    return value


def phase_count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} clock phases, at least 1 is needed")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m auctile.counting",
                                     description="Score a fixed-clock counter on a recorded ramp.")
    parser.add_argument("file", help="wrdata file of time, v(vsaw), v(vl), v(vh) and v(saw_re)")
    parser.add_argument("--clock", type=positive_hertz, default=CLOCK_HZ, metavar="HZ",
                        help="counter clock (default 194e6)")
    parser.add_argument("--inputs", type=input_count, default=INPUTS, metavar="N",
                        help="inputs spread across the window (default 4096)")
    parser.add_argument("--phases", type=phase_count, default=PHASES, metavar="N",
                        help="clock phases against the ramp (default 8)")
    arguments = parser.parse_args(argv)

    try:
        figures = score(read_waveform(arguments.file), arguments.clock, arguments.inputs, arguments.phases)
    except CountingError as error:
        print(f"counting: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
