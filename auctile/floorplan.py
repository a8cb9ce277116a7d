# ----------------------------------------------------------------------
# floorplan.py: row orders of a composite by search
# ----------------------------------------------------------------------

import argparse
import dataclasses
import math
import random
import sys

from . import composite, loader, rules

# ----------------------------------------------------------------------
# Cost
# ----------------------------------------------------------------------


def box_of(lib, spec, rows):
    """Box of the composite drawn with these rows, or None where the router refuses them."""
    trial = dataclasses.replace(spec, rows=rows)
    try:
        layout = composite.plan(lib, trial)
    except composite.PlanError:
        return None
    return composite.extent(lib, trial, layout)


def area_of(lib, spec, rows):
    box = box_of(lib, spec, rows)
    return None if box is None else box.width() * box.height() * rules.DBU ** 2


def instance_area(lib, spec):
    """Sum of the instances' boxes in um2."""
    total = 0
    for instance in spec.instances.values():
        box = lib.layout.cell(instance.cell).dbbox()
        total += box.width() * box.height()
    return total


# ----------------------------------------------------------------------
# Moves
# ----------------------------------------------------------------------

def move(rows, rng):
    """A neighbouring arrangement: one instance moved, two swapped, or two rows swapped."""
    rows = [list(row) for row in rows]
    kind = rng.random()
    if kind < 0.5:
        source = rng.randrange(len(rows))
        name = rows[source].pop(rng.randrange(len(rows[source])))
        open_rows = [index for index, row in enumerate(rows)
                     if index != source and len(row) < composite.MAX_ROW_INSTANCES]
        if len(rows) < composite.MAX_ROWS and (not open_rows or rng.random() < 0.2):
            rows.insert(rng.randrange(len(rows) + 1), [name])
        elif open_rows:
            target = rows[rng.choice(open_rows)]
            target.insert(rng.randrange(len(target) + 1), name)
        else:
            rows[source].append(name)
    elif kind < 0.85:
        places = [(index, position) for index, row in enumerate(rows) for position in range(len(row))]
        if len(places) > 1:
            (a, i), (b, j) = rng.sample(places, 2)
            rows[a][i], rows[b][j] = rows[b][j], rows[a][i]
    elif len(rows) > 1:
        a, b = rng.sample(range(len(rows)), 2)
        rows[a], rows[b] = rows[b], rows[a]
    return [row for row in rows if row]


def search(lib, spec, steps, seed):
    """Annealed search from the description's rows, by count of steps."""
    rng = random.Random(seed)
    current = [list(row) for row in spec.rows]
    cost = area_of(lib, spec, current)
    if cost is None:
        raise composite.PlanError(spec.name, "rows", "the description's own rows cannot be routed")
    best, best_cost = current, cost
    for step in range(steps):
        heat = 0.05 * (0.002 / 0.05) ** (step / max(1, steps - 1))
        trial = move(current, rng)
        trial_cost = area_of(lib, spec, trial)
        if trial_cost is None:
            continue
        if trial_cost <= cost or rng.random() < math.exp(-(trial_cost - cost) / (heat * cost)):
            current, cost = trial, trial_cost
            if cost < best_cost:
                best, best_cost = current, cost
    return best, best_cost


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m auctile.floorplan")
    parser.add_argument("cells", nargs="+", help="composite cells to search")
    parser.add_argument("--folder", action="append", help="folder of cell files, may be repeated")
    parser.add_argument("--steps", type=int, default=3000)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    if arguments.steps < 1:
        parser.error("--steps must be at least 1")
    specs = loader.load_all(*(arguments.folder or ["cells"]))
    lib = composite.scratch(specs)
    for name in arguments.cells:
        spec = specs.get(name)
        if spec is None or spec.primitive != "composite":
            print(f"floorplan: {name} is not a described composite", file=sys.stderr)
            return 1
        start = area_of(lib, spec, spec.rows)
        rows, area = search(lib, spec, arguments.steps, arguments.seed)
        parts = instance_area(lib, spec)
        print(f"{name}: {start:.0f} um2 as described, {area:.0f} um2 found "
              f"({area / parts:.2f} times the instances' {parts:.0f} um2), seed {arguments.seed}, "
              f"{arguments.steps} steps")
        print("rows:")
        for row in rows:
            print(f"  - [{', '.join(row)}]")
    return 0


if __name__ == "__main__":
    sys.exit(main())
