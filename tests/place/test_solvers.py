"""Both solvers give one placement, and it is the only optimum (finding R3). z3 cross-checks every cell whose
model is below a stated size (finding W2), and holds every placed cell's answer to its own model. CP-SAT's work
on each placed cell is printed against its limit."""

import re
import subprocess
import sys

import pytest

from conftest import ROOT, decisions, placed_cells, read_solution

# Constraints in the model at the placing bound below which z3 cross-checks a cell. z3 took 6 s on wc_inv_2
# and 120 s on case_nand2, and gave no answer in 15 minutes on case_tg (one-off runs on commit 355daba,
# whose models had no pin-access rows yet), so every cell above the size is a listed miss
# (signoff/pending, brief:place:z3_time).
CROSS_CHECK_SIZE = 500

# Placed cells below the size, which z3 solves whole, and those above it, whose cross-check is a listed miss
CROSS_CHECKED = ["wc_inv_2"]
ABOVE_THE_SIZE = ["wc_xnor2_tg", "wc_cmux_tg", "wc_xor2_tg"]
CASES = sorted(path.stem for path in (ROOT / "tests/cases/place").glob("*.cdl"))

# Share of CP-SAT's conflict limit that a placed cell may use, so that one nearing the limit fails here first
WORK_SHARE = 0.1
WORK_LINE = re.compile(r"(\S+): solver ortools, seed 1, limit (\d+), used conflicts (\d+) of (\d+) a level, "
                       r"branches (\d+), (\d+) of (\d+) levels")


def make(*targets):
    subprocess.run(["make", "-s", *targets], cwd=ROOT, check=True)


def constraints(cdl, sites, folder):
    """Constraints of the cell's model within the given bound."""
    written = subprocess.run([str(ROOT / "build/bin/weft"), "model", str(cdl), str(folder / "size.smt2"),
                              str(folder / "size.lp"), str(sites)], capture_output=True, text=True, check=True)
    return int(re.search(r"(\d+) constraints within", written.stdout).group(1))


def test_every_placed_cell_is_listed():
    assert sorted(CROSS_CHECKED + ABOVE_THE_SIZE) == sorted(placed_cells())


@pytest.mark.parametrize("cell", CROSS_CHECKED)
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


@pytest.mark.parametrize("cell", ABOVE_THE_SIZE)
def test_listed_cells_are_above_the_size(cell, tmp_path):
    make(f"build/place/{cell}.sol")
    _, values = read_solution(ROOT / f"build/place/{cell}.sol")
    assert constraints(ROOT / f"cells/{cell}.cdl", values["width"], tmp_path) >= CROSS_CHECK_SIZE


# z3 takes CP-SAT's answer, every variable fixed, as a model of the SMT-LIB file
# and finds the same level values, so both writers state the same constraints
# and objective at that answer. It does not search for the optimum itself.
@pytest.mark.parametrize("cell", placed_cells())
def test_z3_holds_the_answer(cell, tmp_path):
    make(f"build/place/{cell}.sol")
    levels, values = read_solution(ROOT / f"build/place/{cell}.sol")
    fixed = "".join(f"(assert (= {name} {value}))\n" for name, value in sorted(values.items()))
    model = (ROOT / f"build/place/{cell}.smt2").read_text()
    assert model.count("(check-sat)") == 1
    held = tmp_path / f"{cell}.held.smt2"
    held.write_text(model.replace("(check-sat)", fixed + "(check-sat)", 1))
    answer = tmp_path / f"{cell}.held.sol"
    run = subprocess.run([sys.executable, str(ROOT / "runner/wc_solve.py"), "--solver", "z3", "--model", str(held),
                          "--out", str(answer)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    z3_levels, z3_values = read_solution(answer)
    assert z3_levels == levels
    assert decisions(z3_values) == decisions(values)


# The proof step prints the runner's work on each cell
@pytest.mark.parametrize("cell", placed_cells())
def test_solver_work_is_printed(cell, solver_work):
    make(f"build/place/{cell}.sol")
    (ROOT / f"build/place/{cell}.proved").unlink(missing_ok=True)
    run = subprocess.run(["make", f"build/place/{cell}.proved"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = [match for match in map(WORK_LINE.match, run.stdout.splitlines()) if match]
    assert len(lines) == 1, run.stdout
    name, limit, used, of, _, solved, levels = lines[0].groups()
    assert name == cell and limit == of and solved == levels
    solver_work[cell] = f"{used} conflicts of {limit} a level over {levels} levels"
    assert int(used) <= WORK_SHARE * int(limit)


@pytest.mark.parametrize("cell", CROSS_CHECKED)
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
