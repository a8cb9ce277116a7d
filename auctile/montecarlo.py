# ----------------------------------------------------------------------
# montecarlo.py: offset statistics of many-seed runs
# ----------------------------------------------------------------------

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

LEVELS  = ("low", "mid", "high")
FIGURE  = re.compile(r"^\s*offset_(low|mid|high)_mv\s*=\s*(\S+)\s*$")
LIMIT   = 10.0      # mV, |mean| + 3 sigma


class MonteCarloError(Exception):
    pass


# ----------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------

def sample_figures(log):
    """The three offsets of one sample's run log, in mV."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise MonteCarloError(f"{log}: cannot be read ({error.strerror})")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        level, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise MonteCarloError(f"{log}: offset_{level}_mv is {value!r}, not a number")
        if not math.isfinite(number):
            raise MonteCarloError(f"{log}: offset_{level}_mv is {value}")
        if level in found:
            raise MonteCarloError(f"{log}: offset_{level}_mv is printed twice")
        found[level] = number
    missing = [level for level in LEVELS if level not in found]
    if missing:
        raise MonteCarloError(f"{log}: no offset_{missing[0]}_mv")
    return found


def collect(folder):
    """Offsets by level over every sample folder of one corner's run."""
    # signoff writes the nominal run of a row without samples beside them
    logs = sorted(Path(folder).glob("*_sample_*/run.log"))
    if not logs:
        raise MonteCarloError(f"{folder}: no sample run logs")
    values = {level: [] for level in LEVELS}
    for log in logs:
        for level, number in sample_figures(log).items():
            values[level].append(number)
    return values


# ----------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------

def summary(values):
    """Mean, sample sigma, |mean| + 3 sigma, least and greatest, in mV."""
    if len(values) < 2:
        raise MonteCarloError(f"{len(values)} sample, at least 2 are needed for a sigma")
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    return {"samples": len(values), "mean": mean, "sigma": sigma, "figure": abs(mean) + 3 * sigma,
            "least": min(values), "greatest": max(values)}


def report(runs, command, revision, date):
    """Report text: one table row per corner and level."""
    lines = [
        "Input comparator offset over many seeds",
        "=======================================",
        "",
        f"This report was written by ``auctile.montecarlo`` from the run of {date} at revision "
        f"{revision}, made by ``{command}``. Each sample is one run of the offset bench at 1.62 V "
        f"with the kit's mismatch, its own seed, and the three input levels stepped inside the run.",
        "",
        "The figures of the run are listed in the following table, in mV. The limit of each row is "
        f"{LIMIT:g} mV on the mean's magnitude plus three sigma.",
        "",
        "======== ====== ======= ====== ====== =========== ====== ======",
        "Corner   Level  Samples Mean   Sigma  Mean+3sigma Least  Most",
        "======== ====== ======= ====== ====== =========== ====== ======",
    ]
    for corner, folder in runs.items():
        values = collect(folder)
        for level in LEVELS:
            row = summary(values[level])
            lines.append(f"{corner:<8} {level:<6} {row['samples']:<7} {row['mean']:<6.2f} {row['sigma']:<6.2f} "
                         f"{row['figure']:<11.2f} {row['least']:<6.2f} {row['greatest']:.2f}")
    lines.append("======== ====== ======= ====== ====== =========== ====== ======")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="auctile.montecarlo")
    parser.add_argument("--run", action="append", required=True, metavar="CORNER=FOLDER",
                        help="one corner's folder of sample runs, may be repeated")
    parser.add_argument("--command", required=True)
    parser.add_argument("--revision", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    runs = {}
    for item in arguments.run:
        corner, _, folder = item.partition("=")
        if not corner or not folder:
            print(f"montecarlo: {item!r} is not CORNER=FOLDER", file=sys.stderr)
            return 1
        runs[corner] = folder
    try:
        text = report(runs, arguments.command, arguments.revision, arguments.date)
    except MonteCarloError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
