"""Both solvers give one placement, and it is the only optimum (finding R3). z3 cross-checks every cell whose
model is below a stated size (finding W2)."""

import re
import subprocess
import sys

import pytest

from conftest import ROOT, decisions, read_solution

# Constraints in the model at the placing bound below which z3 cross-checks a cell. z3 took 6 s on wc_inv_2
# and 120 s on case_nand2, and gave no answer in 15 minutes on case_tg (one-off runs on commit 355daba,
# whose models had no pin-access rows yet), so every cell above the size is a listed miss
# (signoff/pending, brief:place:z3_time).
CROSS_CHECK_SIZE = 500

PLACED = ["wc_inv_2"]
CASES = sorted(path.stem for path in (ROOT / "tests/cases/place").glob("*.cdl"))


def make(*targets):
    subprocess.run(["make", "-s", *targets], cwd=ROOT, check=True)


def constraints(cdl, sites, folder):
    """Constraints of the cell's model within the given bound."""
    written = subprocess.run([str(ROOT / "build/bin/weft"), "model", str(cdl), str(folder / "size.smt2"),
                              str(folder / "size.lp"), str(sites)], capture_output=True, text=True, check=True)
    return int(re.search(r"(\d+) constraints within", written.stdout).group(1))


@pytest.mark.parametrize("cell", PLACED)
def test_solvers_agree(cell, tmp_path):
    # CP-SAT's answer from the widening loop, z3's on the model of the bound that placed
    make(f"build/place/{cell}.sol", f"build/place/{cell}.z3.sol")
    ortools_levels, ortools_values = read_solution(ROOT / f"build/place/{cell}.sol")
    assert constraints(ROOT / f"cells/{cell}.cdl", ortools_values["width"], tmp_path) < CROSS_CHECK_SIZE
    z3_levels, z3_values = read_solution(ROOT / f"build/place/{cell}.z3.sol")
    assert "solver ortools" in (ROOT / f"build/place/{cell}.sol").read_text().splitlines()[0]
    assert z3_levels == ortools_levels
    assert decisions(z3_values) == decisions(ortools_values)


@pytest.mark.parametrize("cell", CASES)
def test_listed_cases_are_above_the_size(cell, tmp_path):
    # A model grows with its bound, so one at the lower bound gives the least size the cell can have
    make("build/bin/weft")
    cdl = ROOT / f"tests/cases/place/{cell}.cdl"
    lower = int(subprocess.run([str(ROOT / "build/bin/weft"), "bound", str(cdl)], capture_output=True, text=True,
                               check=True).stdout)
    assert constraints(cdl, lower, tmp_path) >= CROSS_CHECK_SIZE


@pytest.mark.parametrize("cell", PLACED)
def test_optimum_is_unique(cell, tmp_path):
    # Exclude the placement found and solve again: the optimum must get worse.
    make(f"build/place/{cell}.z3.sol")
    objective, values = read_solution(ROOT / f"build/place/{cell}.z3.sol")
    chosen = decisions(values)
    same = " ".join(f"(= {name} {value})" for name, value in sorted(chosen.items()))
    model = (ROOT / f"build/place/{cell}.smt2").read_text()
    model = model.replace("(check-sat)", f"(assert (not (and {same})))\n(check-sat)", 1)
    other = tmp_path / f"{cell}.other.smt2"
    other.write_text(model)
    answer = tmp_path / f"{cell}.other.sol"
    run = subprocess.run([sys.executable, str(ROOT / "runner/wc_solve.py"), "--solver", "z3", "--model", str(other),
                          "--out", str(answer)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    second, _ = read_solution(answer)
    assert second > objective
