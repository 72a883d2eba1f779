"""Finding R7: the placer takes a second tier where it makes the cell narrower."""

import re
import subprocess
import sys

from conftest import ROOT, read_solution

# Wide enough for the one-tier placement, which the placing bound of 3 sites may not hold
WIDER_BOUND = 6


def test_inverter_is_narrower_on_two_tiers(tmp_path):
    subprocess.run(["make", "-s", "build/place/wc_inv_2.sol"], cwd=ROOT, check=True)
    _, values = read_solution(ROOT / "build/place/wc_inv_2.sol")
    wider = tmp_path / "wider.smt2"
    subprocess.run([str(ROOT / "build/bin/weft"), "model", str(ROOT / "cells/wc_inv_2.cdl"), str(wider),
                    str(tmp_path / "wider.lp"), str(WIDER_BOUND)], check=True, capture_output=True)
    model = wider.read_text()
    assert f"; search bound {WIDER_BOUND} sites" in model
    # Close the outer tiers 0 and 3, leaving one tier a half
    outer = sorted(set(re.findall(r"\bx_\w+_t[03]_c\d+_f\d\b", model)))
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
