# ----------------------------------------------------------------------
# crossings.py: tables of the crossings study's figures
# ----------------------------------------------------------------------

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

class CrossingsError(Exception):
    pass


@dataclass
class Crossing:
    name:     str
    process:  str
    temp:     float
    vdd:      float
    passives: str

    @property
    def conditions(self):
        where = f"{self.process}, {self.temp:g} C, {self.vdd:.2f} V"
        return where if self.passives == "typical" else f"{where}, {self.passives} R and C"


@dataclass
class Row:
    name:    str
    figure:  str
    least:   float
    most:    float
    unit:    str
    corners: list


@dataclass
class Result:
    row:      Row
    crossing: Crossing
    values:   list

    @property
    def met(self):
        return all(self.row.least <= value <= self.row.most for value in self.values)

    @property
    def worst(self):
        """The value furthest past or nearest to a limit."""
        def margin(value):
            return min(value - self.row.least, self.row.most - value)
        return min(self.values, key=margin)

    @property
    def limit(self):
        """The limit that the worst value is nearest to or past."""
        if self.row.most - self.worst < self.worst - self.row.least:
            return self.row.most
        return self.row.least


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read_config(path):
    """Crossings and rows of a configuration."""
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except OSError as error:
        raise CrossingsError(f"{path}: cannot be read ({error.strerror or error})")
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{path}: {error}")

    crossings = {}
    for entry in config.get("corner", []):
        if entry.get("res") != entry.get("cap"):
            raise CrossingsError(f"{path}: corner {entry['name']} has res {entry.get('res')} and cap {entry.get('cap')}")
        crossings[entry["name"]] = Crossing(entry["name"], entry["process"], entry["temp"], entry["vdd"],
                                            entry.get("res", "typical"))

    rows = []
    for entry in config.get("spec", []):
        if "corners" not in entry:
            raise CrossingsError(f"{path}: row {entry['name']} names no corners")
        unknown = [name for name in entry["corners"] if name not in crossings]
        if unknown:
            raise CrossingsError(f"{path}: row {entry['name']} names no such corner {unknown[0]}")
        rows.append(Row(entry["name"], entry["figure"], entry.get("min", -math.inf), entry.get("max", math.inf),
                        entry.get("unit", ""), entry["corners"]))
    return crossings, rows


def read_values(path):
    """Values by row and corner from signoff's values.csv."""
    values = {}
    try:
        with open(path, newline="") as stream:
            for line in csv.DictReader(stream):
                try:
                    number = float(line["value"])
                except ValueError:
                    raise CrossingsError(f"{path}: {line['row']} at {line['where']} is {line['value']!r}, not a number")
                values.setdefault((line["row"], line["where"]), []).append(number)
    except OSError as error:
        raise CrossingsError(f"{path}: cannot be read ({error.strerror or error})")
    except KeyError as error:
        raise CrossingsError(f"{path}: no column {error}")
    return values


def results(crossings, rows, values):
    found = []
    for row in rows:
        for name in row.corners:
            numbers = values.get((row.name, name))
            if not numbers:
                raise CrossingsError(f"no value of {row.name} at {name}")
            if not all(math.isfinite(number) for number in numbers):
                raise CrossingsError(f"{row.name} at {name} is not finite")
            found.append(Result(row, crossings[name], numbers))
    return found


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

# Levels in volts take tenths of a millivolt, so a range end shows its
# margin to a one-LSB limit.
def digits(row):
    return 4 if row.unit == "V" else 2


def shown(result):
    digits_shown = digits(result.row)
    if len(result.values) == 1:
        value = f"{result.values[0]:.{digits_shown}f}"
    else:
        value = f"{min(result.values):.{digits_shown}f} to {max(result.values):.{digits_shown}f}"
    return f"{value} {'pass' if result.met else 'miss'}"


def limits(row):
    if row.least == -math.inf:
        return f"at most {row.most:g} {row.unit}"
    if row.most == math.inf:
        return f"at least {row.least:g} {row.unit}"
    return f"{row.least:g} to {row.most:g} {row.unit}"


def simple_table(header, lines):
    widths = [max(len(text) for text in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(cells) for cells in lines] + [rule]


def tables(found, command, revision, date):
    """One table for each set of rows that share their crossings."""
    groups = {}
    for result in found:
        groups.setdefault(tuple(result.row.corners), {}).setdefault(result.row.name, {})[result.crossing.name] = result

    text = [f"The figures below come from the run of {date} at revision {revision}, made by ``{command}``."]
    for corners, rows in groups.items():
        first = next(iter(rows.values()))
        names = [f"{name} ({limits(column[corners[0]].row)})" for name, column in rows.items()]
        if len(names) == 1:
            sentence = f"The row {names[0]} is listed in the following table."
        else:
            sentence = f"The rows {', '.join(names[:-1])} and {names[-1]} are listed in the following table."
        text += ["", sentence, ""]
        header = ["Crossing", "Process", "Temp", "VDD", "R and C"] + [f"{name} ({column[corners[0]].row.unit})"
                                                                     for name, column in rows.items()]
        lines = []
        for name in corners:
            crossing = first[name].crossing
            lines.append([name, crossing.process, f"{crossing.temp:g} C", f"{crossing.vdd:.2f} V", crossing.passives]
                         + [shown(column[name]) for column in rows.values()])
        text += simple_table(header, lines)
    return "\n".join(text) + "\n"


def misses(found):
    return [f"{'crossings:' + result.row.name + ':' + result.crossing.name:<36} "
            f"{result.worst:.{digits(result.row)}f} {result.row.unit} "
            f"against {result.limit:g} {result.row.unit} at {result.crossing.conditions}"
            for result in found if not result.met]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="auctile.crossings")
    parser.add_argument("config")
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--command", required=True)
    parser.add_argument("--revision", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        crossings, rows = read_config(arguments.config)
        found = results(crossings, rows, read_values(arguments.values))
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    Path(arguments.out).write_text(tables(found, arguments.command, arguments.revision, arguments.date))
    for miss in misses(found):
        print(miss)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
