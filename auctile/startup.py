# ----------------------------------------------------------------------
# startup.py: start-up time of the loop from recorded cases
# ----------------------------------------------------------------------
# Runs under the system python as a sign-off post script, so it uses the
# standard library alone.

import argparse
import sys
from pathlib import Path

from .counting import NUMBER

COLUMNS  = ("time", "v(vdd)", "v(saw_re)")
PERIOD   = 2.0e-6
BAND     = 0.2
SETTLED  = 1e-6      # V, VDD within this of its final value


class StartupError(Exception):
    pass


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def parse(text, name="case"):
    """Time, VDD and SAW_RE columns of a wrdata file."""
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise StartupError(f"{name}: empty file")
    number, header = lines[0]
    if [word.lower() for word in header] != list(COLUMNS):
        raise StartupError(f"{name}: line {number}: header is {' '.join(header)!r}, "
                           f"expected {' '.join(COLUMNS)!r}")

    columns = [[], [], []]
    for number, words in lines[1:]:
        if len(words) != len(COLUMNS):
            raise StartupError(f"{name}: line {number}: {len(words)} values, expected {len(COLUMNS)}")
        for column, word in zip(columns, words):
            if not NUMBER.match(word):
                raise StartupError(f"{name}: line {number}: {word!r} is not a number")
            column.append(float(word))
    if len(columns[0]) < 2:
        raise StartupError(f"{name}: fewer than two samples")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise StartupError(f"{name}: time does not increase")
    return columns


# ----------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------

def rising_edges(time, values, level):
    edges = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            fraction = (level - before) / (after - before)
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return edges


def settle_time(time, vdd):
    final = max(vdd)
    for t, value in zip(time, vdd):
        if value >= final - SETTLED:
            return t, final
    raise StartupError("VDD never reaches its final value")


def startup_time(columns, name="case", period=PERIOD, band=BAND):
    """From VDD at its final value to the end of the first period within the band."""
    time, vdd, reset = columns
    settled, final = settle_time(time, vdd)
    if final <= 0:
        raise StartupError(f"{name}: VDD never rises")
    edges = [edge for edge in rising_edges(time, reset, final / 2) if edge >= settled]
    for start, end in zip(edges, edges[1:]):
        if abs(end - start - period) <= band * period:
            return end - settled
    raise StartupError(f"{name}: no period within {band:.0%} of {period * 1e6:g} us "
                       f"after VDD settles at {settled * 1e6:.3g} us")


def run(folder, cases):
    paths = sorted(Path(folder).glob("startup_*.txt"))
    if len(paths) != cases:
        raise StartupError(f"{folder}: {len(paths)} case files, expected {cases}")
    figures = []
    for path in paths:
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise StartupError(f"{path}: {error}")
        figures.append((path.stem, startup_time(parse(text, str(path)), str(path))))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m auctile.startup")
    parser.add_argument("folder")
    parser.add_argument("--cases", type=int, required=True)
    arguments = parser.parse_args(argv)
    try:
        figures = run(arguments.folder, arguments.cases)
    except StartupError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name}: {value * 1e6:.4g} us", file=sys.stderr)
    for name, value in figures:
        print(f"startup_us = {value * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
