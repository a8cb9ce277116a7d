# ----------------------------------------------------------------------
# test_peer.py: hand netlist of saw_loop against the compiled one
# ----------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from auctile import counting, handcheck, sizing

ROOT     = Path(__file__).resolve().parent.parent
PEER     = ROOT / "benches" / "peer" / "saw_loop.sp"
NETLISTS = ROOT / "netlist"
WAVEFORM = "ramp.txt"

PEER_TOLERANCE = 0.01
HAND_TOLERANCE = 0.10
MOST_AT_ONCE   = 3

# ngspice reads .spiceinit from the folder it runs in
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"

SUBCKT   = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
INSTANCE = re.compile(r"^\s*x\S*\s+(.*)$", re.I)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def compiled_files(cell, folder=NETLISTS):
    """The netlist of a cell and of every cell under it, leaves first."""
    defined = {}
    for path in sorted(folder.glob("*.spice")):
        for name in SUBCKT.findall(path.read_text()):
            defined[name.lower()] = path

    order, seen = [], set()

    def visit(name):
        if name in seen:
            return
        seen.add(name)
        path = defined[name]
        for line in path.read_text().splitlines():
            match = INSTANCE.match(line)
            if not match:
                continue
            words = [word for word in match.group(1).split() if "=" not in word]
            if words and words[-1].lower() in defined:
                visit(words[-1].lower())
        if path not in order:
            order.append(path)

    if cell.lower() not in defined:
        raise FileNotFoundError(f"no subcircuit {cell} in {folder}")
    visit(cell.lower())
    return order


def ramp_deck(includes, loop):
    """benches/ramp.sp at tt, 1.8 V and 27 C around one loop subcircuit."""
    lines = [f"{loop} ramp at tt",
             f'.lib "{handcheck.kit_library()}" tt']
    lines += [f'.include "{path}"' for path in includes]
    lines += [".param vdd = 1.8",
              ".temp 27",
              "vdd VDD 0 {vdd}",
              "vss VSS 0 0",
              "vref VREF VSS 1.2",
              "vpd PD VSS 0",
              "vtl ITL VSS 0.6",
              "vth ITH VSS 0.6",
              "vti ITI VSS 0.6",
              f"xloop VDD VSS VREF PD SAW_RE VSAW VL VH VR VAZ VBP ITL ITH ITI {loop}",
              ".ic v(VSAW)=1.03",
              ".tran 1n 3u",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              f"wrdata {WAVEFORM} v(vsaw) v(vl) v(vh) v(saw_re)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def extra_saw_unit(text):
    """The peer with one more saw_mirror unit, two fingers on NS."""
    block = re.search(r"^\.subckt peer_source .*?^\.ends", text, re.M | re.S)
    fingers = [line for line in block.group(0).splitlines()
               if re.match(r"x\S+\s+NS\s+VBP\s+VDD\s+VDD\s", line)]
    if not fingers:
        raise ValueError("no saw_mirror finger on NS in the peer")
    added = "\n".join(re.sub(r"^(\S+)", rf"\g<1>_extra{index}", fingers[0]) for index in (1, 2))
    end = block.end() - len(".ends")
    return text[:end] + added + "\n" + text[end:]


# ----------------------------------------------------------------------
# Runs and comparison
# ----------------------------------------------------------------------

def simulate_all(runs):
    """Runs each folder's deck.sp, at most three at once, and waits for all."""
    waiting = list(runs)
    running = []
    try:
        while waiting or running:
            while waiting and len(running) < MOST_AT_ONCE:
                folder = waiting.pop(0)
                log = open(folder / "ngspice.log", "w")
                process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder,
                                           stdout=log, stderr=subprocess.STDOUT)
                running.append((process, log))
            process, log = running[0]
            process.wait()
            running.pop(0)
            log.close()
    finally:
        for process, log in running:
            process.kill()
            process.wait()
            log.close()


def prepare(folder, deck, files=()):
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    for name, text in files:
        (folder / name).write_text(text)
    return folder


def ramp_of(folder):
    return counting.clean_ramp(counting.read_waveform(folder / WAVEFORM))


def deviations(ramp, reference):
    """Period and slope of a ramp against a reference, as fractions."""
    return ramp.period / reference.period - 1, ramp.slope / reference.slope - 1


def compare_ramps(folder, reference):
    """Deviations of one run's ramp from another's; raises on a bad waveform."""
    return deviations(ramp_of(folder), ramp_of(reference))


def agree(period, slope, tolerance=PEER_TOLERANCE):
    return abs(period) <= tolerance and abs(slope) <= tolerance


# ----------------------------------------------------------------------
# Simulations, run once for the file
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("peer")
    peer = PEER.read_text()
    folders = {
        "peer": prepare(base / "peer", ramp_deck(["loop.sp"], "saw_loop_peer"),
                        [("loop.sp", peer)]),
        "extra": prepare(base / "extra", ramp_deck(["loop.sp"], "saw_loop_peer"),
                         [("loop.sp", extra_saw_unit(peer))]),
        "compiled": prepare(base / "compiled", ramp_deck(compiled_files("saw_loop"), "saw_loop")),
    }
    simulate_all(folders.values())
    return folders


# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

def test_peer_agrees_with_compiled(runs):
    period, slope = compare_ramps(runs["peer"], runs["compiled"])
    assert agree(period, slope), f"period {period:+.2%}, slope {slope:+.2%}"


def test_extra_saw_unit_is_caught(runs):
    period, slope = compare_ramps(runs["extra"], runs["compiled"])
    assert not agree(period, slope), f"period {period:+.2%}, slope {slope:+.2%}"


def test_compiled_against_hand(runs):
    units = sizing.saw_units(sizing.saw_loads())
    hand_period, hand_slope = sizing.loop_hand(units, sizing.loop_loads())
    ramp = ramp_of(runs["compiled"])
    period = ramp.period / hand_period - 1
    slope = ramp.slope / hand_slope - 1
    assert abs(period) <= HAND_TOLERANCE, f"period {ramp.period:.4g} s against {hand_period:.4g} s"
    assert abs(slope) <= HAND_TOLERANCE, f"slope {ramp.slope:.4g} V/s against {hand_slope:.4g} V/s"


def test_extra_unit_adds_two_fingers():
    peer = PEER.read_text()
    assert extra_saw_unit(peer).count("\n") == peer.count("\n") + 2


def test_missing_waveform_fails(runs, tmp_path):
    with pytest.raises(counting.CountingError):
        compare_ramps(tmp_path, runs["compiled"])


def test_garbled_waveform_fails(runs, tmp_path):
    text = (runs["compiled"] / WAVEFORM).read_text().splitlines()
    (tmp_path / WAVEFORM).write_text("\n".join(text[:50] + ["1e-6 0.5 nan 0.9 0"] + text[50:]))
    with pytest.raises(counting.CountingError):
        compare_ramps(tmp_path, runs["compiled"])


def test_truncated_waveform_fails(runs, tmp_path):
    text = (runs["compiled"] / WAVEFORM).read_text().splitlines()
    (tmp_path / WAVEFORM).write_text("\n".join(text[:len(text) // 4]))
    with pytest.raises(counting.CountingError):
        compare_ramps(tmp_path, runs["compiled"])
