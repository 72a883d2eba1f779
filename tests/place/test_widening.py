"""The widening loop, scripts/place.sh: it places one site past the bound, refuses when the steps run out,
and stops on any other answer of the runner."""

import os
import subprocess
import sys

import pytest

from conftest import ROOT, read_solution

CASES = ROOT / "tests/cases/place"
WEFT = ROOT / "build/bin/weft"


@pytest.fixture(scope="module", autouse=True)
def weft():
    subprocess.run(["make", "-s", "build/bin/weft"], cwd=ROOT, check=True)


def place(cdl, folder, *steps, python=sys.executable, weft=WEFT):
    environment = {**os.environ, "WEFT": str(weft), "PYTHON": str(python)}
    return subprocess.run([str(ROOT / "scripts/place.sh"), str(cdl), str(folder), *map(str, steps)],
                          capture_output=True, text=True, env=environment)


def stub(folder, name, text):
    """An executable Python script to stand in for a tool."""
    script = folder / name
    script.write_text(f"#!{sys.executable}\n{text}")
    script.chmod(0o755)
    return script


# Placement and refusal


def test_gate_places_one_step_past_its_bound(tmp_path):
    bound = subprocess.run([str(WEFT), "bound", str(CASES / "case_tg.cdl")], capture_output=True, text=True,
                           check=True)
    assert bound.stdout == "4\n"
    result = place(CASES / "case_tg.cdl", tmp_path, 1)
    assert result.returncode == 0, result.stdout + result.stderr
    attempts = result.stdout.splitlines()
    assert len(attempts) == 2
    assert "status infeasible" in attempts[0] and "status optimal" in attempts[1]
    assert "no placement within 4 sites" in result.stderr
    _, values = read_solution(tmp_path / "case_tg.sol")
    assert values["width"] == 5
    assert "; search bound 5 sites" in (tmp_path / "case_tg.smt2").read_text()
    assert "<= width <= 5;" in (tmp_path / "case_tg.lp").read_text()


def test_gate_without_steps_is_refused(tmp_path):
    result = place(CASES / "case_tg.cdl", tmp_path, 0)
    assert result.returncode == 2, result.stdout + result.stderr
    assert len(result.stdout.splitlines()) == 1
    assert result.stderr.endswith(
        "case_tg: no placement within 4 sites after 0 widening steps from the lower bound 4; refused\n")
    assert not (tmp_path / "case_tg.sol").exists()


def test_exhausted_steps_are_refused(tmp_path):
    stale = tmp_path / "case_tg_inverter.sol"
    stale.write_text("stale solution\n")
    result = place(CASES / "case_tg_inverter.cdl", tmp_path, 1)
    assert result.returncode == 2, result.stdout + result.stderr
    assert len(result.stdout.splitlines()) == 2
    assert result.stderr.endswith(
        "case_tg_inverter: no placement within 5 sites after 1 widening step from the lower bound 4; refused\n")
    assert not stale.exists()


# Other answers stop the loop

# The stub breaks the model the loop wrote, then runs the real runner on it.
BREAK_MODEL = """import os, sys
model = sys.argv[sys.argv.index("--model") + 1]
{action}
os.execv({python!r}, [{python!r}] + sys.argv[1:])
"""


@pytest.mark.parametrize(
    "action, code, message",
    [
        pytest.param("text = open(model).read()\nopen(model, 'w').write(text[: len(text) // 2])", 3, "cannot read",
                     id="garbled-model"),
        pytest.param("os.remove(model)", 4, "not found", id="missing-model"),
    ],
)
def test_runner_fault_stops_the_loop(tmp_path, action, code, message):
    python = stub(tmp_path, "python", BREAK_MODEL.format(action=action, python=sys.executable))
    outdir = tmp_path / "out"
    outdir.mkdir()
    result = place(CASES / "case_tg.cdl", outdir, python=python)
    assert result.returncode == code, result.stdout + result.stderr
    assert message in result.stderr
    assert "refused" not in result.stderr
    assert len(result.stdout.splitlines()) <= 1
    assert not (outdir / "case_tg.sol").exists()


def test_unreadable_bound_exits_3(tmp_path):
    weft = stub(tmp_path, "weft", "print('four')\n")
    outdir = tmp_path / "out"
    outdir.mkdir()
    result = place(CASES / "case_tg.cdl", outdir, weft=weft)
    assert result.returncode == 3
    assert "not a number of sites" in result.stderr


def test_garbled_cdl_stops_before_the_solver(tmp_path):
    result = place(ROOT / "tests/cases/cdl/garbled_line.cdl", tmp_path)
    assert result.returncode == 1
    assert "garbled line" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("steps", ["many", "-1", "100"])
def test_bad_steps_are_a_usage_error(tmp_path, steps):
    result = place(CASES / "case_tg.cdl", tmp_path, steps)
    assert result.returncode == 4
    assert "usage:" in result.stderr and "default 8" in result.stderr


@pytest.mark.parametrize("sites", ["1000", "3x", "-4"])
def test_model_refuses_a_garbled_bound(tmp_path, sites):
    result = subprocess.run([str(WEFT), "model", str(CASES / "case_tg.cdl"), str(tmp_path / "m.smt2"),
                             str(tmp_path / "m.lp"), sites], capture_output=True, text=True)
    assert result.returncode == 1
    assert f"the search bound '{sites}' is not a whole number of sites up to 999" in result.stderr
