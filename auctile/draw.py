# ----------------------------------------------------------------------
# draw.py: random composites, built and signed off
# ----------------------------------------------------------------------

import argparse
import json
import os
import random
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import loader

ROOT      = Path(__file__).resolve().parent.parent
LIBRARY   = ("cells", "tests/cases/sweep")
CHECKS    = ("drc", "lvs", "pex")

# ----------------------------------------------------------------------
# Limits of a drawn composite
# ----------------------------------------------------------------------

MIN_INSTANCES   = 2
MAX_INSTANCES   = 8
MAX_NESTED      = 4       # instances of a composite that holds or is held by another
MAX_ROWS        = 4
MAX_COUNT       = 999     # three digits in the cell names
MAX_JOBS        = 4
MAX_NET_NAME    = 32

SUBSTRATE       = "VSS"
SUPPLY          = "VDD"

# Chances of one draw
JOIN            = 0.6     # a signal pin joins a net already drawn
WELL_ON_SUPPLY  = 0.6     # an n-well pin goes to VDD
SINGLE_PORT     = 0.5     # a net of one pin becomes a port, else the pin joins another net
PORT            = 0.35    # a net of two pins or more becomes a port
SUPPLY_PORT     = 0.75
LONG_NAME       = 0.1

# Sweep cells over 1,900 um2 or 90 um on a side are left out, because
# each one multiplies the time of a composite's drc and extraction.
LARGE = ("sweep_cap_w30", "sweep_cap_signal_w30", "sweep_l10", "sweep_l4", "sweep_lu_n3x3",
         "sweep_lu_n3x5", "sweep_rows16", "sweep_well_l10")

# YAML 1.1 reads these as booleans or null, so they are quoted.
RESERVED = ("y", "n", "yes", "no", "on", "off", "true", "false", "null", "~")


# ----------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------

@dataclass
class Part:
    name: str
    primitive: str
    ports: list
    substrate: str = ""            # port on the rail of a p-tap ring
    wells: tuple = ()              # ports on an n-well: rails, well taps and VDD


@dataclass
class Draft:
    name: str
    about: str
    ports: list
    instances: dict                # instance -> (cell, {port: net})
    rows: list
    holds: list = field(default_factory=list)
    substrate: bool = False

    def part(self):
        return Part(self.name, "composite", list(self.ports), SUBSTRATE if self.substrate else "",
                    (SUPPLY,) if SUPPLY in self.ports else ())


def parts(specs):
    """Primitive cells that a drawn composite may hold, by name."""
    found = {}
    for name in sorted(specs):
        spec = specs[name]
        if spec.primitive == "composite" or name in LARGE:
            continue
        substrate = spec.rail if spec.ring == "ptap" else ""
        wells = {spec.rail} if spec.ring == "nwell" else set()
        supply = getattr(spec, "supply", "")
        if supply:
            wells.add(supply)
        if SUPPLY in spec.ports and SUPPLY != substrate:
            wells.add(SUPPLY)
        found[name] = Part(name, spec.primitive, list(spec.ports), substrate,
                           tuple(port for port in spec.ports if port in wells))
    return found


# ----------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------

class Nets:
    def __init__(self, rng):
        self.rng = rng
        self.pins = {}             # net -> [(instance, port)]
        self.count = 0

    def fresh(self):
        self.count += 1
        if self.rng.random() < LONG_NAME:
            tail = "".join(self.rng.choice("ABCDEFGHIJKLMNOPQRSTUVWXYZ_0123456789")
                           for _ in range(self.rng.randint(6, 26)))
            return f"N{self.count}_{tail}"[:MAX_NET_NAME]
        return f"N{self.count}"

    def others(self, taken):
        return [net for net in self.pins if net not in taken]

    def add(self, net, instance, port):
        self.pins.setdefault(net, []).append((instance, port))


def assign(rng, members):
    """Nets of every pin and the ports, for instances given as (name, part)."""
    nets = Nets(rng)
    mapped = {name: {} for name, _ in members}

    def put(name, port, net):
        mapped[name][port] = net
        nets.add(net, name, port)

    def pick(name):
        taken = set(mapped[name].values())
        choices = nets.others(taken)
        return rng.choice(choices) if choices and rng.random() < JOIN else nets.fresh()

    # Rails first, so that signals may join them
    for name, part in members:
        if part.substrate:
            put(name, part.substrate, SUBSTRATE)
    for name, part in members:
        for port in part.wells:
            taken = set(mapped[name].values())
            on_supply = SUPPLY not in taken and rng.random() < WELL_ON_SUPPLY
            put(name, port, SUPPLY if on_supply else pick(name))

    # Signals in a random order
    signals = [(name, port) for name, part in members for port in part.ports if port not in mapped[name]]
    rng.shuffle(signals)
    for name, port in signals:
        put(name, port, pick(name))

    # Nets of one pin become ports or join another net
    ports = []
    for net in list(nets.pins):
        if len(nets.pins[net]) != 1:
            continue
        name, port = nets.pins[net][0]
        taken = set(mapped[name].values())
        choices = [other for other in nets.others(taken) if nets.pins[other]]
        if net == SUBSTRATE or not choices or rng.random() < SINGLE_PORT:
            ports.append(net)
            continue
        other = rng.choice(choices)
        del nets.pins[net]
        put(name, port, other)

    # More ports among the nets of two pins or more
    for net in nets.pins:
        if net in ports:
            continue
        chance = SUPPLY_PORT if net in (SUBSTRATE, SUPPLY) else PORT
        if rng.random() < chance or net == SUBSTRATE:
            ports.append(net)
    if not ports:
        ports.append(rng.choice(list(nets.pins)))

    supplies = [net for net in (SUPPLY, SUBSTRATE) if net in ports]
    ports = [net for net in nets.pins if net in ports and net not in supplies] + supplies
    return mapped, ports


# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------

def arrange(rng, names, together=()):
    """Rows of the instances, top row first, with the names of together in one row."""
    others = [name for name in names if name not in together]
    rng.shuffle(others)
    if together:
        count = rng.randint(1, min(MAX_ROWS, len(others) + 1))
        cuts = sorted(rng.sample(range(1, len(others) + 1), count - 1))
        last = list(together)
    else:
        count = rng.randint(1, min(MAX_ROWS, len(others)))
        cuts = sorted(rng.sample(range(1, len(others)), count - 1))
        last = []
    edges = [0, *cuts, len(others)]
    rows = [others[start:end] for start, end in zip(edges, edges[1:])]
    rows[-1] = rows[-1] + last
    rng.shuffle(rows[-1])
    rng.shuffle(rows)
    return rows


# ----------------------------------------------------------------------
# Drafts
# ----------------------------------------------------------------------

def cell_name(seed, index):
    return f"draw_{seed}_{index:03d}"


def draft(rng, name, seed, pool, held=(), nested=False, together=None):
    """One composite of random cells of the pool and the drafts of held."""
    most = MAX_NESTED if nested or held else MAX_INSTANCES
    count = rng.randint(max(MIN_INSTANCES, len(held) + (together is not None)), most)
    chosen = [(inner.part(), True) for inner in held]
    if together is not None:
        chosen.append((together, True))
    while len(chosen) < count:
        chosen.append((pool[rng.choice(sorted(pool))], False))
    rng.shuffle(chosen)

    members = [(f"u{index}", part) for index, (part, _) in enumerate(chosen)]
    mapped, ports = assign(rng, members)
    group = ()
    if together is not None:
        group = [member for (member, _), (_, forced) in zip(members, chosen) if forced]
    rows = arrange(rng, [member for member, _ in members], group)

    chosen = [part for part, _ in chosen]
    inners = [part.name for part in chosen if part.primitive == "composite"]
    about = (f"Random composite of {count} instances in {len(rows)} "
             f"{'row' if len(rows) == 1 else 'rows'}, seed {seed}")
    if inners:
        about += f", holding {', '.join(inners)}"
    instances = {member: (part.name, {port: mapped[member][port] for port in part.ports})
                 for member, part in members}
    substrate = any(part.substrate for part in chosen)
    return Draft(name, about, ports, instances, rows, inners, substrate)


def draw(seed, count, nested=False, specs=None):
    """The drafts of one sample, by name, drawn from random.Random(seed) alone."""
    if specs is None:
        specs = loader.load_all(*(ROOT / folder for folder in LIBRARY))
    pool = parts(specs)
    caps = {name: part for name, part in pool.items() if part.primitive == "cap_array"}
    rng = random.Random(seed)
    drafts = {}

    def make(index, **options):
        name = cell_name(seed, index)
        drafts[name] = draft(rng, name, seed, pool, **options)
        return drafts[name]

    for index in range(count):
        make(index)
    if not nested:
        return drafts

    # Two composites in one
    index = count
    first = make(index, nested=True)
    second = make(index + 1, nested=True)
    make(index + 2, held=[first, second])

    # Three levels
    inner = make(index + 3, nested=True)
    middle = make(index + 4, held=[inner], nested=True)
    make(index + 5, held=[middle])

    # A held composite whose name sorts after its holder's
    later = make(index + 7, nested=True)
    make(index + 6, held=[later])

    # A composite beside a cap_array in one row
    beside = make(index + 8, nested=True)
    make(index + 9, held=[beside], together=caps[rng.choice(sorted(caps))])
    return dict(sorted(drafts.items()))


# ----------------------------------------------------------------------
# Cell files
# ----------------------------------------------------------------------

def plain(text):
    return f"'{text}'" if text.lower() in RESERVED else text


def cell_text(item, seed):
    rule = "# " + "-" * 70
    width = max(len(member) for member in item.instances) + 1
    lines = [rule, f"# {item.name}.yaml: random composite of seed {seed}", rule, "",
             f"cell: {item.name}",
             f"about: {item.about}",
             "primitive: composite",
             f"ports: [{', '.join(map(plain, item.ports))}]",
             "instances:"]
    for member, (cell, nets) in item.instances.items():
        pairs = ", ".join(f"{plain(port)}: {plain(net)}" for port, net in nets.items())
        lines.append(f"  {member + ':':<{width}} {{cell: {cell}, nets: {{{pairs}}}}}")
    lines.append("rows:")
    lines += [f"  - [{', '.join(row)}]" for row in item.rows]
    return "\n".join(lines) + "\n"


def write(drafts, seed, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, item in drafts.items():
        paths[name] = folder / f"{name}.yaml"
        paths[name].write_text(cell_text(item, seed))
    return paths


def held_by(drafts, name):
    """Drawn composites that a draft holds, at every depth, innermost first."""
    found = []
    for inner in drafts[name].holds:
        for deeper in held_by(drafts, inner) + [inner]:
            if deeper not in found:
                found.append(deeper)
    return found


# ----------------------------------------------------------------------
# Loading and building
# ----------------------------------------------------------------------

@dataclass
class Results:
    drawn: list = field(default_factory=list)
    refused: dict = field(default_factory=dict)    # cell -> loader message
    built: list = field(default_factory=list)
    misses: list = field(default_factory=list)     # (cell, check, message)

    def clean(self):
        missed = {cell for cell, _, _ in self.misses}
        return [name for name in self.built if name not in missed]


def library_folders():
    return [ROOT / folder for folder in LIBRARY]


def screen(drafts, paths, results):
    """Load each drawn file on its own, with the drawn files it holds."""
    order = []
    for name in drafts:
        order += [inner for inner in held_by(drafts, name) + [name] if inner not in order]
    for name in order:
        refused = [inner for inner in held_by(drafts, name) if inner in results.refused]
        if refused:
            results.refused[name] = f"holds {refused[0]}, which the loader refused"
            continue
        files = [paths[inner] for inner in held_by(drafts, name)] + [paths[name]]
        try:
            loader.load_all(*library_folders(), *files)
        except loader.LoadError as error:
            results.refused[name] = str(error)
        except Exception as error:
            results.misses.append((name, "load", f"{type(error).__name__}: {' '.join(str(error).split())}"))


def set_aside(paths, names, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        if paths[name].exists():
            paths[name].rename(folder / paths[name].name)


def command(arguments, log, environment=None):
    done = subprocess.run(arguments, cwd=ROOT, env=environment, capture_output=True, text=True)
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    Path(log).write_text(f"$ {' '.join(map(str, arguments))}\n{done.stdout}{done.stderr}")
    return done


def auctile(arguments, log):
    return command([sys.executable, "-m", "auctile", *arguments], log, dict(os.environ, PYTHONPATH=str(ROOT)))


def build(cells, out, log):
    arguments = ["build"]
    for folder in [*LIBRARY, *map(str, cells)]:
        arguments += ["--cells", folder]
    return auctile(arguments + ["--out", str(out)], log)


def build_sample(drafts, paths, folder, results):
    """Build every accepted cell; a failed build is split cell by cell."""
    cells = folder / "cells"
    done = build([cells], folder / "build", folder / "build.log")
    accepted = [name for name in drafts if name not in results.refused
                and not any(cell == name for cell, _, _ in results.misses)]
    if done.returncode == 0:
        results.built = accepted
        return

    # One build of each cell with the drawn cells it holds
    failed = []
    for name in accepted:
        files = [paths[inner] for inner in held_by(drafts, name)] + [paths[name]]
        alone = build(files, folder / "alone" / name, folder / "alone" / f"{name}.log")
        if alone.returncode:
            message = " ".join((alone.stderr or alone.stdout).strip().splitlines()[-1:])
            results.misses.append((name, "build", message or f"exit {alone.returncode}"))
            failed.append(name)
    set_aside(paths, failed, folder / "unbuilt")
    done = build([cells], folder / "build", folder / "build.log")
    if done.returncode:
        message = " ".join((done.stderr or done.stdout).strip().splitlines()[-1:])
        for name in accepted:
            if name not in failed:
                results.misses.append((name, "build", f"whole sample: {message}"))
        return
    results.built = [name for name in accepted if name not in failed]


# ----------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------

def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def quoted(items):
    return "[" + ", ".join(f'"{item}"' for item in items) + "]"


def config_text(drafts, results, folder, seed):
    """kind, kit and a [library] of the built cells, each with the netlists under it."""
    netlists = shown(folder / "build" / "netlist")
    rule = "# " + "-" * 70
    lines = [rule, f"# signoff.toml: drawn composites of seed {seed}", rule, "",
             'kind = "analog"', 'kit  = "sky130"', f'name = "draw_{seed}"', "",
             "[library]",
             f"cells      = {quoted(results.built)}",
             f'layout     = "{shown(folder / "build" / "gds")}/{{cell}}.gds"',
             f'schematic  = "{netlists}/{{cell}}.spice"',
             'parasitics = "rc"']

    # A composite's netlist holds its own instance lines only, and these
    # sub-cells are not listed, so each one's file is given with it.
    for name in results.built:
        under = []
        for inner in held_by(drafts, name) + [name]:
            for cell, _ in drafts[inner].instances.values():
                if cell != name and cell not in under:
                    under.append(cell)
        files = [f"{netlists}/{name}.spice"] + [f"{netlists}/{cell}.spice" for cell in under]
        lines += ["", "[[cell]]", f'name      = "{name}"', f"schematic = {quoted(files)}"]
    return "\n".join(lines) + "\n"


def sign_off(config, folder, jobs, results):
    out = folder / "signoff"
    arguments = ["signoff", "run", shown(config), "--only", ",".join(CHECKS), "-j", str(jobs), "--out", shown(out)]
    (out / "report.json").unlink(missing_ok=True)
    done = None
    try:
        done = command(arguments, folder / "signoff.log")
        report = json.loads((out / "report.json").read_text())
    except (OSError, ValueError) as error:
        last = " ".join((done.stdout or done.stderr).strip().splitlines()[-1:]) if done else str(error)
        for name in results.built:
            results.misses.append((name, "signoff", f"no report ({type(error).__name__}), {last}"))
        return
    for check in CHECKS:
        found = report.get("checks", {}).get(check)
        for name in results.built:
            if found is None:
                results.misses.append((name, check, "not in the report"))
                continue
            items = [item for item in found.get("items", [])
                     if item.get("name") == name or item.get("name", "").startswith(f"{name}/")]
            if not items:
                results.misses.append((name, check, f"no item, check {found.get('status')}"))
            for item in items:
                if item.get("status") != "pass":
                    results.misses.append((name, check, f"{item.get('status')}: {item.get('text', '')}"))


def layout_check(folder, results):
    if not results.built:
        return
    arguments = ["check", *results.built]
    for cells in [*LIBRARY, shown(folder / "cells")]:
        arguments += ["--cells", cells]
    arguments += ["--gds", shown(folder / "build" / "gds"), "--netlists", shown(folder / "build" / "netlist")]
    done = auctile(arguments, folder / "check.log")
    said = {}
    for line in done.stdout.splitlines():
        head, _, rest = line.partition(": ")
        name, _, result = rest.partition(": ")
        if head == "auctile check" and name in results.built:
            said[name] = result
    for name in results.built:
        if said.get(name) != "pass":
            results.misses.append((name, "check", said.get(name, f"no result, exit {done.returncode}")))


# ----------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------

def summary(results, seed):
    lines = [f"draw: seed {seed}",
             f"  drawn                {len(results.drawn)}",
             f"  refused by loader    {len(results.refused)}",
             f"  built                {len(results.built)}",
             f"  signed off clean     {len(results.clean())}",
             f"  misses               {len(results.misses)}"]
    if results.refused:
        lines.append("refused:")
        lines += [f"  {name}: {message}" for name, message in results.refused.items()]
    if results.misses:
        lines.append("misses:")
        lines += [f"  {name}  {check:<8} {message}" for name, check, message in results.misses]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def bounded(least, most):
    def parse(text):
        try:
            value = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not an integer")
        if not least <= value <= most:
            raise argparse.ArgumentTypeError(f"{value} is not from {least} to {most}")
        return value
    return parse


def main(argv=None):
    parser = argparse.ArgumentParser(prog="auctile.draw")
    parser.add_argument("--seed", type=bounded(0, 2**63 - 1), required=True)
    parser.add_argument("--count", type=bounded(1, MAX_COUNT), required=True)
    parser.add_argument("--out", required=True, help="folder of the sample")
    parser.add_argument("--nested", action="store_true", help="also draw composites that hold drawn composites")
    parser.add_argument("--jobs", type=bounded(1, MAX_JOBS), default=MAX_JOBS, help="cores for signoff")
    arguments = parser.parse_args(argv)
    if arguments.nested and arguments.count + 10 > MAX_COUNT + 1:
        parser.error(f"--nested adds 10 cells, so --count is at most {MAX_COUNT - 9}")

    # Only a folder of an earlier sample is emptied, so that an --out of
    # the project root or another worktree loses nothing.
    folder = Path(arguments.out).resolve()
    mark = folder / ".draw"
    if folder.is_dir() and any(folder.iterdir()) and not mark.is_file():
        parser.error(f"{folder} holds files that auctile.draw did not write, give another --out")
    for stale in ("cells", "refused", "unbuilt", "alone", "build"):
        shutil.rmtree(folder / stale, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    mark.touch()

    specs = loader.load_all(*library_folders())
    drafts = draw(arguments.seed, arguments.count, arguments.nested, specs)
    paths = write(drafts, arguments.seed, folder / "cells")
    results = Results(drawn=list(drafts))

    screen(drafts, paths, results)
    set_aside(paths, results.refused, folder / "refused")
    set_aside(paths, [cell for cell, _, _ in results.misses], folder / "unbuilt")
    build_sample(drafts, paths, folder, results)

    config = folder / "signoff.toml"
    config.write_text(config_text(drafts, results, folder, arguments.seed))
    if results.built:
        sign_off(config, folder, arguments.jobs, results)
        layout_check(folder, results)

    report = {"seed": arguments.seed, "drawn": results.drawn, "refused": results.refused,
              "built": results.built, "clean": results.clean(),
              "misses": [{"cell": cell, "check": check, "message": message}
                         for cell, check, message in results.misses]}
    (folder / "summary.json").write_text(json.dumps(report, indent=1) + "\n")
    print(summary(results, arguments.seed))
    return 1 if results.misses else 0


if __name__ == "__main__":
    raise SystemExit(main())
