"""Both solvers give one placement, and it is the only optimum (finding R3)."""

import subprocess
import sys

import pytest

from conftest import ROOT, decisions, read_solution

PLACED = ["wc_inv_2"]


def make(*targets):
    subprocess.run(["make", "-s", *targets], cwd=ROOT, check=True)


@pytest.mark.parametrize("cell", PLACED)
def test_solvers_agree(cell):
    # CP-SAT's answer from the widening loop, z3's on the model of the bound that placed
    make(f"build/place/{cell}.sol", f"build/place/{cell}.z3.sol")
    ortools_levels, ortools_values = read_solution(ROOT / f"build/place/{cell}.sol")
    z3_levels, z3_values = read_solution(ROOT / f"build/place/{cell}.z3.sol")
    assert "solver ortools" in (ROOT / f"build/place/{cell}.sol").read_text().splitlines()[0]
    assert z3_levels == ortools_levels
    assert decisions(z3_values) == decisions(ortools_values)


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
