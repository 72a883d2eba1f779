"""Placer test cells beyond the library: the pipe places, proves and draws them."""

import os
import subprocess
import sys

import pytest

from conftest import ROOT

CASES = ROOT / "tests/cases/place"


def place(cell, folder):
    subprocess.run(["make", "-s", "build/bin/weft"], cwd=ROOT, check=True)
    wc = str(ROOT / "build/bin/weft")
    cdl = str(CASES / f"{cell}.cdl")
    solution = str(folder / f"{cell}.sol")
    environment = {**os.environ, "WEFT": wc, "PYTHON": sys.executable}
    solve = subprocess.run([str(ROOT / "scripts/place.sh"), cdl, str(folder)], capture_output=True, text=True,
                           env=environment)
    assert solve.returncode == 0, solve.stdout + solve.stderr
    mag = folder / f"{cell}.mag"
    subprocess.run([wc, "layout", cdl, solution, str(mag)], check=True)
    check = subprocess.run([wc, "check", cdl, solution], capture_output=True, text=True)
    return check, mag


@pytest.mark.parametrize("cell", ["case_nand2", "case_nand3", "case_buffer_extracted_names"])
def test_stack_is_placed_and_proved(cell, tmp_path):
    check, mag = place(cell, tmp_path)
    assert check.returncode == 0, check.stdout
    assert "placement proved" in check.stdout
    assert "<< metal1 >>" in mag.read_text()


@pytest.mark.xfail(strict=True, reason="the loop places it at 7 sites, but the checker does not take the li1 "
                                       "pass-through yet and refuses it (via of Y lands on no li1, net Y is open)")
def test_gate_with_its_inverter_is_placed(tmp_path):
    check, _ = place("case_tg_inverter", tmp_path)
    assert check.returncode == 0
