"""Finding R7: the placer takes a second tier where it makes the cell narrower."""

import re
import subprocess
import sys

import pytest

from conftest import ROOT, read_solution

# Wide enough for the one-tier placement, which the placing bound of 3 sites may not hold
WIDER_BOUND = 6

OUTER_DEVICE = re.compile(r"\bx_\w+_t[03]_c\d+_f\d\b")


def test_inverter_is_narrower_on_two_tiers(tmp_path):
    subprocess.run(["make", "-s", "build/place/wc_inv_2.sol"], cwd=ROOT, check=True)
    _, values = read_solution(ROOT / "build/place/wc_inv_2.sol")
    wider = tmp_path / "wider.smt2"
    subprocess.run([str(ROOT / "build/bin/weft"), "model", str(ROOT / "cells/wc_inv_2.cdl"), str(wider),
                    str(tmp_path / "wider.lp"), str(WIDER_BOUND)], check=True, capture_output=True)
    model = wider.read_text()
    assert f"; search bound {WIDER_BOUND} sites" in model
    # Close the outer tiers 0 and 3, leaving one tier a half
    outer = sorted(set(OUTER_DEVICE.findall(model)))
    assert outer
    closed = "".join(f"(assert (= {name} 0))\n" for name in outer)
    one_tier = tmp_path / "one_tier.smt2"
    one_tier.write_text(model.replace("(check-sat)", closed + "(check-sat)", 1))
    answer = tmp_path / "one_tier.sol"
    run = subprocess.run([sys.executable, str(ROOT / "runner/wc_solve.py"), "--solver", "z3", "--model", str(one_tier),
                          "--out", str(answer)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    _, single = read_solution(answer)
    assert values["width"] == 3
    assert single["width"] == 4


def one_tier_lp(cell, sites, folder):
    """The LP model of a cell within a bound, with every device of the outer tiers held out."""
    lp = folder / f"{cell}_{sites}.lp"
    subprocess.run([str(ROOT / "build/bin/weft"), "model", str(ROOT / f"cells/{cell}.cdl"),
                    str(folder / f"{cell}_{sites}.smt2"), str(lp), str(sites)], check=True, capture_output=True)
    text = lp.read_text()
    outer = sorted(set(OUTER_DEVICE.findall(text)))
    assert outer
    # The closing rows go right after the objective, the first statement
    objective, rest = text.split(";\n", 1)
    lp.write_text(objective + ";\n" + "".join(f"close_{name}: {name} = 0;\n" for name in outer) + rest)
    return lp


# The XNOR and XOR take 10 sites on two tiers a half and 12 on one: in the placed
# answer MN1 stands in tier 0 under MN2, and with tiers 0 and 3 closed the model
# has no placement within 11 sites
@pytest.mark.parametrize("cell", ["wc_xnor2_tg", "wc_xor2_tg"])
def test_gates_are_narrower_on_two_tiers(cell, tmp_path):
    subprocess.run(["make", "-s", f"build/place/{cell}.sol"], cwd=ROOT, check=True)
    _, values = read_solution(ROOT / f"build/place/{cell}.sol")
    assert values["width"] == 10
    assert any(value == 1 and OUTER_DEVICE.fullmatch(name) for name, value in values.items())
    for sites, status in ((11, 2), (12, 0)):
        answer = tmp_path / f"{cell}_{sites}.sol"
        run = subprocess.run([sys.executable, str(ROOT / "runner/wc_solve.py"), "--solver", "ortools", "--model",
                              str(one_tier_lp(cell, sites, tmp_path)), "--out", str(answer)],
                             capture_output=True, text=True)
        assert run.returncode == status, run.stdout + run.stderr
        if status == 2:
            assert f"no placement within {sites} sites" in run.stdout + run.stderr
            assert not answer.exists()
    _, single = read_solution(tmp_path / f"{cell}_12.sol")
    assert single["width"] == 12
