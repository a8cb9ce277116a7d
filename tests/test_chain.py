# ----------------------------------------------------------------------
# test_chain.py: inverter chain loading, netlist, drawing and bench
# ----------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

import loader_cases

from auctile import chain, drawing, loader, netlist, tiler

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "chain"
SWEEP = ROOT / "tests" / "cases" / "sweep"
BENCH = ROOT / "benches" / "reset.sp"

# ----------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------

REFUSED = {
    "garbled":                "yaml",
    "missing_switch":         "ports",
    "unknown_top_key":        "notes",
    "device_given":           "device",
    "size_unknown_key":       "nmos.m",
    "size_string":            "nmos.w",
    "nwell_ring":             "ring",
    "supply_is_rail":         "supply",
    "unknown_input":          "input",
    "input_on_rail":          "input",
    "output_is_input":        "output",
    "starve_on_output":       "starve.gate",
    "switch_on_rail":         "switch.drain",
    "switch_unknown_drain":   "switch.drain",
    "unused_port":            "ports",
    "stages_not_list":        "stages",
    "one_stage":              "stages",
    "too_many_stages":        "stages",
    "odd_stages":             "stages",
    "no_units":               "stages.2.units",
    "many_units":             "stages.2.units",
    "even_stage_starved":     "stages.2.starved",
    "starved_string":         "stages.1.starved",
    "unknown_stage_key":      "stages.1.delay",
    "starved_without_starve": "stages.1.starved",
    "starve_unused":          "starve",
}

ACCEPTED = ["stages_at_limit", "stages_at_most", "units_at_most", "no_starve", "no_switch", "largest"]

# Size limits of each device, as (field, case stem, value) at and just past each bound
SIZES = {"nmos":   (chain.MIN_WIDTH, chain.MAX_WIDTH, chain.MIN_LENGTH, chain.MAX_LENGTH),
         "pmos":   (chain.MIN_WIDTH, chain.MAX_WIDTH, chain.MIN_LENGTH, chain.MAX_LENGTH),
         "starve": (chain.MIN_WIDTH, chain.MAX_WIDTH, chain.MIN_STARVE_LENGTH, chain.MAX_STARVE_LENGTH),
         "switch": (chain.MIN_WIDTH, chain.MAX_SWITCH_WIDTH, chain.MIN_LENGTH, chain.MAX_LENGTH)}

for kind in SIZES:
    REFUSED.update({f"{kind}_narrow_width": f"{kind}.w", f"{kind}_wide_width": f"{kind}.w",
                    f"{kind}_short_length": f"{kind}.l", f"{kind}_long_length": f"{kind}.l",
                    f"{kind}_many_fingers": f"{kind}.fingers", f"{kind}_odd_fingers": f"{kind}.fingers"})
    ACCEPTED += [f"{kind}_width_at_limit", f"{kind}_width_at_most", f"{kind}_length_at_limit",
                 f"{kind}_length_at_most", f"{kind}_fingers_at_most"]


def test_every_case_is_listed():
    loader_cases.listed(CASES, REFUSED, ACCEPTED)


@pytest.mark.parametrize("stem, field", sorted(REFUSED.items()))
def test_case_refused(stem, field):
    loader_cases.refused(CASES, stem, field)


@pytest.mark.parametrize("stem", sorted(ACCEPTED))
def test_case_accepted(stem):
    loader_cases.accepted(CASES, stem, "inverter_chain")


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

def size_of(spec, kind):
    return getattr(spec, kind)


@pytest.mark.parametrize("kind", sorted(SIZES))
def test_sizes_at_each_limit(kind):
    narrowest, widest, shortest, longest = SIZES[kind]

    def load(stem):
        return size_of(loader.load(CASES / f"{kind}_{stem}.yaml"), kind)

    assert load("width_at_limit").w == narrowest
    assert load("width_at_most").w == widest
    assert load("length_at_limit").l == shortest
    assert load("length_at_most").l == longest
    assert load("fingers_at_most").fingers == chain.MAX_FINGERS


def test_stage_limits():
    assert len(loader.load(CASES / "stages_at_limit.yaml").stages) == chain.MIN_STAGES
    assert len(loader.load(CASES / "stages_at_most.yaml").stages) == chain.MAX_STAGES
    assert loader.load(CASES / "units_at_most.yaml").stages[-1].units == chain.MAX_UNITS


def test_the_starve_length_keeps_the_power_down_rule():
    assert chain.MIN_STARVE_LENGTH >= 0.5


def reason(stem):
    return loader_cases.reason(CASES, stem)


def test_refusals_name_what_is_wrong():
    assert "even count" in reason("odd_stages")
    assert "only odd stages" in reason("even_stage_starved")
    assert "'SPARE'" in reason("unused_port")
    assert "no starve device" in reason("starved_without_starve")
    assert "ptap" in reason("nwell_ring")


def test_optional_parts():
    plain = loader.load(CASES / "no_starve.yaml")
    assert plain.starve is None and not any(stage.starved for stage in plain.stages)
    bare = loader.load(CASES / "no_switch.yaml")
    assert bare.switch is None
    assert not any(name.startswith("xswitch") for name, *_ in chain.devices(bare))


def test_stage_nets_run_from_input_to_output():
    spec = loader.load(CASES / "stages_at_most.yaml")
    assert [stage.input for stage in spec.stages] == ["IN"] + [f"n{index}" for index in range(1, 8)]
    assert [stage.output for stage in spec.stages] == [f"n{index}" for index in range(1, 8)] + ["OUT"]


# ----------------------------------------------------------------------
# Netlist of reset_delay
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def reset_delay():
    return loader.load(ROOT / "cells" / "reset_delay.yaml")


def lines_of(spec):
    found = {}
    for line in chain.netlist_lines(spec):
        name, drain, gate, source, body, model, *sizes = line.split()
        values = dict(item.split("=") for item in sizes)
        found[name] = dict(drain=drain, gate=gate, source=source, body=body, model=model,
                           w=float(values["w"]), l=float(values["l"]), nf=values["nf"])
    return found


def test_reset_delay_device_count(reset_delay):
    devices = lines_of(reset_delay)
    down = [name for name in devices if name.startswith("xdown")]
    up = [name for name in devices if name.startswith("xup")]
    starve = [name for name in devices if name.startswith("xstarve")]
    switch = [name for name in devices if name.startswith("xswitch")]
    units = sum(stage.units for stage in reset_delay.stages)
    assert len(down) == units * 2
    assert len(starve) == 4
    assert len(up) == (units - 2) * 2 + 4
    assert len(switch) == 2
    assert len(devices) == len(chain.netlist_lines(reset_delay))
    assert all(device["nf"] == "1" for device in devices.values())
    assert not any(" m=" in line for line in chain.netlist_lines(reset_delay))


def test_starve_devices_sit_in_series_with_their_own_pull_ups(reset_delay):
    devices = lines_of(reset_delay)
    for name, starve in devices.items():
        if not name.startswith("xstarve"):
            continue
        stage, branch = re.fullmatch(r"xstarve(\d+)_(\d+)", name).groups()
        node = f"s{stage}_{branch}"
        assert (starve["drain"], starve["gate"], starve["source"]) == (node, "VBP", "VDD")
        assert (starve["w"], starve["l"]) == (1.5, 1.0)
        pull_up = devices[f"xup{stage}_{branch}"]
        assert pull_up["source"] == node
        assert pull_up["drain"] == ("n1" if stage == "1" else "n3")
        assert pull_up["gate"] == ("IN" if stage == "1" else "n2")
        users = [other for other, device in devices.items()
                 if node in (device["drain"], device["source"], device["gate"])]
        assert sorted(users) == sorted([name, f"xup{stage}_{branch}"])


def test_plain_pull_ups_sit_on_the_supply(reset_delay):
    devices = lines_of(reset_delay)
    for name, device in devices.items():
        if name.startswith("xup") and int(re.match(r"xup(\d+)", name)[1]) % 2 == 0:
            assert device["source"] == "VDD"


def test_reset_switch(reset_delay):
    devices = lines_of(reset_delay)
    switch = [device for name, device in devices.items() if name.startswith("xswitch")]
    assert {(device["drain"], device["gate"], device["source"], device["body"]) for device in switch} \
        == {("SAW", "SAW_RE", "VSS", "VSS")}
    assert sum(device["w"] for device in switch) == 10.0
    assert {device["model"] for device in switch} == {"sky130_fd_pr__nfet_01v8"}


def test_committed_netlist_is_current(reset_delay):
    assert (ROOT / "netlist" / "reset_delay.spice").read_text() == netlist.subckt(reset_delay)


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain")
    specs = {name: spec for name, spec in loader.load_all(ROOT / "cells", SWEEP).items()
             if spec.primitive == "inverter_chain"}
    lib = tiler.draw_all(specs)
    tiler.write_cells(lib, folder / "cells")
    for name in specs:
        tiler.merge(name, folder / "cells", folder / "gds" / f"{name}.gds")
    return folder, specs


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def merged(folder, name):
    layout = db.Layout()
    layout.read(str(folder / "gds" / f"{name}.gds"))
    return layout, layout.cell(name)


def test_chain_cell_files_are_under_the_limit(built):
    folder, _ = built
    assert list((folder / "cells").glob("reset_delay*.gds"))
    assert tiler.oversized(folder / "cells") == []


def test_merged_chain_layouts_define_every_reference(built):
    folder, specs = built
    for name in specs:
        assert tiler.check_file(folder / "gds" / f"{name}.gds") == []


def test_reset_delay_gates_and_well(built, reset_delay):
    folder, _ = built
    layout, top = merged(folder, "reset_delay")
    gates = region(layout, top, (66, 20)) & region(layout, top, (65, 20))
    well = region(layout, top, (64, 20))
    pdiff = region(layout, top, (65, 20)) & region(layout, top, (94, 20))
    ndiff = region(layout, top, (65, 20)) & region(layout, top, (93, 44))
    assert gates.count() == len(chain.netlist_lines(reset_delay))

    # Every PMOS gate in the one well, every NMOS gate outside it
    assert well.count() == 1
    assert (gates & pdiff - well).is_empty()
    assert (gates & ndiff & well).is_empty()
    assert (gates & pdiff).count() == sum(1 for line in chain.netlist_lines(reset_delay) if "pfet" in line)

    # N-tap inside the well, p-tap ring outside it
    tap = region(layout, top, (65, 44))
    ntap = tap & region(layout, top, (93, 44))
    assert not ntap.is_empty()
    assert (ntap - well).is_empty()
    assert ((tap - ntap) & well).is_empty()


def test_stack_nodes_have_no_contact(built, reset_delay):
    folder, _ = built
    layout, top = merged(folder, "reset_delay")
    diffusion = region(layout, top, (65, 20)) & region(layout, top, (94, 20))
    pieces = diffusion - region(layout, top, (66, 20))
    licon = region(layout, top, (66, 44))
    bare = [piece for piece in pieces.each() if db.Region(piece).interacting(licon).is_empty()]
    assert len(bare) == sum(1 for line in chain.netlist_lines(reset_delay) if line.startswith("xstarve"))


def test_ports_are_labelled_on_metal(built, reset_delay):
    folder, _ = built
    layout, top = merged(folder, "reset_delay")
    labels = set()
    for layer in ((67, 5), (68, 5), (69, 5), (70, 5)):
        shapes = top.begin_shapes_rec(layout.layer(*layer))
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            labels.add(shapes.shape().text.string)
            shapes.next()
    assert labels == set(reset_delay.ports)


def test_largest_description_draws_under_the_file_limit(tmp_path):
    spec = loader.load(CASES / "largest.yaml")
    lib = drawing.Library()
    chain.draw(lib, spec)
    tiler.write_cells(lib, tmp_path)
    assert tiler.oversized(tmp_path) == []


# ----------------------------------------------------------------------
# Latch-up reach
# ----------------------------------------------------------------------

def test_reach_takes_the_worst_point_of_a_span():
    assert chain._reach(0.0, 10.0, [-1.0]) == 11.0
    assert chain._reach(0.0, 10.0, [-1.0, 11.0]) == 6.0
    assert chain._reach(0.0, 10.0, [11.0, -1.0]) == 6.0
    assert chain._reach(0.0, 10.0, [5.0]) == 5.0


def test_reach_just_inside_and_past_the_limit():
    spec = loader.load(CASES / "stages_at_limit.yaml")
    limit = chain.LATCHUP_REACH + chain.r.LICON / 2
    inside = [("ndiff", (0.0, 0.0, 1.0, limit))]
    past = [("ndiff", (0.0, 0.0, 1.0, limit + 0.01))]
    rows = {"ndiff": [0.0]}
    assert chain.latchup_reach(spec, inside, rows, {"ndiff": []}) == chain.LATCHUP_REACH
    with pytest.raises(drawing.DrawError, match="latch-up"):
        chain.latchup_reach(spec, past, rows, {"ndiff": []})
    # A ring side close by in x brings the same span within reach.
    assert chain.latchup_reach(spec, past, rows, {"ndiff": [-1.0]}) < chain.LATCHUP_REACH


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

FIGURES = ("pulse_ns", "stage_ns", "bottom_mv", "five_tau_ns", "pulse_over_5tau")


def test_bench_prints_its_figures():
    text = BENCH.read_text()
    assert not text.startswith(("*", ".")), "an ngspice deck starts with its title line"
    printed = re.search(r"(?m)^print (.*)$", text)[1].split()
    assert printed == list(FIGURES)
    assert "reset_delay" in text and "bias_mirror" in text


def bench_figures(corner):
    assert shutil.which("signoff"), "signoff is not installed, so the bench cannot run"
    done = subprocess.run(["signoff", "sim", "signoff/ramp_adc.toml", "reset", "--corner", corner, "--schematic"],
                          cwd=ROOT, capture_output=True, text=True)
    line = re.search(rf"(?m)^reset {corner}: (.*)$", done.stdout)
    assert line, done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-\d.e+]+)", line[1])}


def test_starved_stage_delay_against_hand_calculation(reset_delay):
    # Stage 1 charges the gates of stage 2 from its own 1 uA starve branch
    # pair, so the delay to VDD/2 is C VDD / (2 I), with C from the kit's
    # oxide thickness (4.148 nm NMOS, 4.23 nm PMOS). Overlap and junction
    # capacitance are left out, which the factor of 1.4 holds.
    epsilon = 3.9 * 8.854e-3
    second = reset_delay.stages[1]
    nmos, pmos = reset_delay.nmos, reset_delay.pmos
    gates = (second.units * nmos.fingers * nmos.w * nmos.l * epsilon / 4.148e-3
             + second.units * pmos.fingers * pmos.w * pmos.l * epsilon / 4.23e-3)
    hand_ns = gates * 1e-15 * (1.8 / 2) / 1e-6 * 1e9
    figures = bench_figures("tt")
    assert 1 / 1.4 < figures["stage_ns"] / hand_ns < 1.4
    assert figures["pulse_over_5tau"] == pytest.approx(figures["pulse_ns"] / figures["five_tau_ns"], rel=1e-3)
