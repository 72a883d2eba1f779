"""The held-out load bench's arithmetic, run by ngspice on stand-in cells whose delays are known.

bench/heldout.sp runs here as signoff runs it, less the kit: its title gives way to the supply and the stand-in
cells of tests/cases/bench/heldout_standins.spice, which have the central cells' names and ports. A stand-in's
output moves by a current i + k max(t - dead, 0) into its load, so its delay is C vdd / (2 i), exactly linear
in the load C, or dead + sqrt(C vdd / (k 1e9)), which bends by a known amount. Two decks run: one where
wc_cmux_tg is straight and the other three cells bend, and one where an edge of wc_inv_2 never comes.
"""

import itertools
import math
import os
import re
import subprocess

import pytest

DECK = "bench/heldout.sp"
STANDINS = "tests/cases/bench/heldout_standins.spice"
VDD = 1.8
# char/grid.txt: loads indices 1 2 3 5 for the fit, and 4 held out
FIT_LOADS = (1.5e-15, 4e-15, 10e-15, 60e-15)
HELDOUT_LOAD = 25e-15
PREFIX = {"wc_inv_2": "inv", "wc_xnor2_tg": "xnor", "wc_xor2_tg": "xor", "wc_cmux_tg": "cmux"}
# The start-up lines that signoff gives an ngspice deck of a sky130 project
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# Output currents (i in A, k in A per V of the ns clock, dead in ns) of a stand-in edge
STRAIGHT = {"i": 45e-6, "k": 0, "dead": 0}
ROOT_LAW = {"i": 0, "k": 5e-4, "dead": 0}
LATE_ROOT = {"i": 0, "k": 5e-4, "dead": 0.25}
NEVER = {"i": 0, "k": 0, "dead": 0}

# The deck meets wc_inv_2's Y fall first (A rises), and the Y rise first in the other cells (A rises with B high),
# and every cell's last part is a Y rise. So with the larger error on the rise, wc_inv_2 meets it last and
# wc_xnor2_tg first; with it on the fall, wc_xor2_tg meets a smaller error last.
BENT = {
    "wc_inv_2": {"rise": ROOT_LAW, "fall": LATE_ROOT},
    "wc_xnor2_tg": {"rise": ROOT_LAW, "fall": LATE_ROOT},
    "wc_xor2_tg": {"rise": LATE_ROOT, "fall": ROOT_LAW},
    "wc_cmux_tg": {"rise": STRAIGHT, "fall": STRAIGHT},
}
# The stand-ins switch on ngspice's 1 ps time grid, a third of a ps before the input's 50 % point. The fit takes
# up that constant, but it moves the held-out delay, and so the error, by about 0.1 % of itself.
TOLERANCE = 0.05


def delay(load, edge):
    """The stand-in's delay after the input's 50 % point, in seconds."""
    if edge["k"] == 0:
        return load * VDD / (2 * edge["i"])
    return edge["dead"] * 1e-9 + math.sqrt(load * VDD / (edge["k"] * 1e9))


def expected_error(edge):
    """The deck's figure by hand: least squares over the fit loads, in percent of the held-out delay."""
    delays = [delay(load, edge) for load in FIT_LOADS]
    mean_load, mean_delay = sum(FIT_LOADS) / 4, sum(delays) / 4
    slope = sum((c - mean_load) * (d - mean_delay) for c, d in zip(FIT_LOADS, delays)) / sum(
        (c - mean_load) ** 2 for c in FIT_LOADS
    )
    predicted = mean_delay + slope * (HELDOUT_LOAD - mean_load)
    simulated = delay(HELDOUT_LOAD, edge)
    return abs(predicted - simulated) / simulated * 100


def run_deck(root, folder, drives):
    """Run the deck on the stand-ins. Returns ngspice's log and its "name = value" lines in order."""
    params = [
        f".param {PREFIX[cell]}_{field[0]}{edge}={drives[cell][edge][field]}"
        for cell in PREFIX
        for edge in ("rise", "fall")
        for field in ("i", "k", "dead")
    ]
    body = (root / DECK).read_text().split("\n", 1)[1]
    deck = folder / "heldout.sp"
    deck.write_text("\n".join(["* held-out bench on stand-in cells", f".param vdd={VDD}", *params,
                               f'.include "{root / STANDINS}"', body]))
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    figures = [(name, value) for name, value in re.findall(r"(?m)^(\w+_err_pct) = (\S+)$", done.stdout)]
    return done.stdout, figures


def when_holds(condition, state):
    """A when condition of a .char file (names, !, & and |) in a state {pin: 0 or 1}."""
    text = re.sub(r"[A-Za-z_]\w*", lambda name: str(bool(state[name[0]])), condition)
    return eval(text.replace("!", " not ").replace("&", " and ").replace("|", " or "), {})


def char_parts(root):
    """(cell, related pin, side state, output edge) of every arc in every side state that its when allows."""
    parts = set()
    for path in sorted((root / "char").glob("*.char")):
        words = [line.split() for line in path.read_text().splitlines() if line.strip() and line[0] != "#"]
        cell = next(line[1] for line in words if line[0] == "cell")
        complement = {line[2]: line[1] for line in words if line[0] == "legal"}
        pininfo = re.search(r"(?m)^\*\.PININFO (.*)$", (root / "cells" / f"{cell}.cdl").read_text())[1]
        inputs = [pin.split(":")[0] for pin in pininfo.split() if pin.endswith(":I")]
        for line in (line for line in words if line[0] == "arc"):
            related, when = line[1], (line[4] if len(line) > 4 else "")
            side = [pin for pin in inputs if pin != related and pin not in complement]
            for levels in itertools.product((0, 1), repeat=len(side)):
                state = dict(zip(side, levels))
                for pin, of in complement.items():
                    state[pin] = 1 - state[of] if of in state else None
                if not when or when_holds(when, state):
                    fixed = frozenset((pin.lower(), str(level)) for pin, level in zip(side, levels))
                    parts |= {(cell, related.lower(), fixed, edge) for edge in ("rise", "fall")}
    return parts


def deck_part(name):
    """The deck's part name CELL_PIN_SIDE..._Yedge_err_pct, as ngspice prints it, split up."""
    cell = next(cell for cell in PREFIX if name.startswith(cell + "_"))
    related, *side, edge = name[len(cell) + 1 : -len("_err_pct")].split("_")
    return cell, related, frozenset((word[:-1], word[-1]) for word in side), edge.removeprefix("y")


@pytest.fixture(scope="module")
def bent(root, tmp_path_factory):
    return run_deck(root, tmp_path_factory.mktemp("bent"), BENT)


def parts_of(figures, cell):
    return [(name, float(value)) for name, value in figures
            if name.startswith(cell + "_") and name != f"{cell}_err_pct"]


def test_deck_runs_without_errors(bent):
    log, figures = bent
    assert not [line for line in log.splitlines() if re.match(r"\s*(Error|Warning)", line)]
    assert all(value != "failed" for _, value in figures)


def test_parts_are_the_arcs_of_the_char_files(root, bent):
    _, figures = bent
    names = [name for name, _ in figures if name[:-len("_err_pct")] not in PREFIX]
    assert len(names) == len(set(names))
    assert {deck_part(name) for name in names} == char_parts(root)
    assert [name for name, _ in figures[-4:]] == [f"{cell}_err_pct" for cell in PREFIX]


def test_a_straight_line_fits_exactly(bent):
    _, figures = bent
    errors = [value for _, value in parts_of(figures, "wc_cmux_tg")]
    assert len(errors) == 12
    assert max(errors) < 1e-3
    assert float(dict(figures)["wc_cmux_tg_err_pct"]) < 1e-3


@pytest.mark.parametrize("cell", ["wc_inv_2", "wc_xnor2_tg", "wc_xor2_tg"])
def test_a_bend_gives_its_known_error(bent, cell):
    _, figures = bent
    for name, value in parts_of(figures, cell):
        edge = BENT[cell]["rise" if name.endswith("_yrise_err_pct") else "fall"]
        assert value == pytest.approx(expected_error(edge), abs=TOLERANCE), name


def test_worst_is_the_larger_error_in_either_order(bent):
    _, figures = bent
    larger, smaller = expected_error(ROOT_LAW), expected_error(LATE_ROOT)
    assert larger - smaller > 5
    errors = {cell: [value for _, value in parts_of(figures, cell)]
              for cell in ("wc_inv_2", "wc_xnor2_tg", "wc_xor2_tg")}
    inv, xnor, xor = errors.values()
    assert inv[0] < inv[1] and xnor[0] > xnor[1] and xor[-1] < max(xor), "the orders that this test is for"
    for cell, parts in errors.items():
        assert float(dict(figures)[f"{cell}_err_pct"]) == max(parts) == pytest.approx(larger, abs=TOLERANCE)


def test_a_missing_measure_fails(root, tmp_path):
    drives = dict(BENT, wc_inv_2={"rise": NEVER, "fall": STRAIGHT})
    log, figures = run_deck(root, tmp_path, drives)
    values = dict(figures)
    assert re.search(r"(?m)^\s*meas tran delay .* failed!", log)
    assert values["wc_inv_2_a_yrise_err_pct"] == "failed"
    assert values["wc_inv_2_err_pct"] == "failed"
    assert float(values["wc_inv_2_a_yfall_err_pct"]) < 1e-3
