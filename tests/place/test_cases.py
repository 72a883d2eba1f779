"""Placer test cells beyond the library: the widening loop places them, the checker proves them, and the
writer draws them. Each width is printed at the end of the run."""

import os
import subprocess
import sys

import pytest

from conftest import ROOT, read_solution

CASES = ROOT / "tests/cases/place"

# Widths in sites that each case must meet: the bare TG at 5 with both pads clear (design review W3), the
# cmux at 7 or fewer (design review W5). A device narrower than its neighbours shares no diffusion with them,
# because the step would stand beside its gate's end cap (poly.4), so the narrow NAND3 cases are wider. The
# non-inverting mux places only with doglegs, which let its inner net YB leave the channel track.
WIDEST = {
    "case_nand2": 5,
    "case_nand3": 6,
    "case_nand3_narrow": 9,
    "case_nand3_narrow_pfet": 7,
    "case_inv_nand2": 6,
    "case_buffer_extracted_names": 6,
    "case_tg": 5,
    "case_cmux": 7,
    "case_tg_inverter": 6,
    "case_mux2i": 10,
    "case_mux2": 13,
}


def place(cell, folder):
    subprocess.run(["make", "-s", "build/bin/weft"], cwd=ROOT, check=True)
    weft = str(ROOT / "build/bin/weft")
    cdl = str(CASES / f"{cell}.cdl")
    solution = folder / f"{cell}.sol"
    environment = {**os.environ, "WEFT": weft, "PYTHON": sys.executable}
    solve = subprocess.run([str(ROOT / "scripts/place.sh"), cdl, str(folder)], capture_output=True, text=True,
                           env=environment)
    assert solve.returncode == 0, solve.stdout + solve.stderr
    mag = folder / f"{cell}.mag"
    subprocess.run([weft, "layout", cdl, str(solution), str(mag)], check=True)
    check = subprocess.run([weft, "check", cdl, str(solution)], capture_output=True, text=True)
    values = read_solution(solution)[1]
    # The loop proved the bound one site narrower empty, unless it placed at the lower bound
    narrower = f"no placement within {values['width'] - 1} sites"
    lower = int(subprocess.run([weft, "bound", cdl], capture_output=True, text=True, check=True).stdout)
    assert values["width"] == lower or narrower in solve.stderr, solve.stderr
    return check, mag, values


@pytest.mark.parametrize("cell", list(WIDEST))
def test_case_is_placed_and_proved(cell, tmp_path, placed_widths):
    check, mag, values = place(cell, tmp_path)
    assert check.returncode == 0, check.stdout
    assert "placement proved" in check.stdout
    assert "<< metal1 >>" in mag.read_text()
    placed_widths[cell] = values["width"]
    assert values["width"] <= WIDEST[cell]


def test_gate_pads_are_clear(tmp_path):
    _, _, values = place("case_tg", tmp_path)
    assert values["width"] == 5
    pads = {net: position for net in ("P", "PB") for position in range(40) if values.get(f"pad_{net}_p{position}")}
    assert set(pads) == {"P", "PB"}
    # No other net's met1 on the channel track within two half sites of either pad
    for net, position in pads.items():
        for other in ("A", "Y", "P", "PB"):
            if other == net or not values.get(f"track_{other}_k6"):
                continue
            assert values[f"hi_{other}"] <= position - 2 or values[f"lo_{other}"] >= position + 2
