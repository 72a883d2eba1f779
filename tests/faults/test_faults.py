"""Planted placer faults: the relaxed optimum of the spacing fault is strictly lower, and the checker refuses
the answers of each fault."""

import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, read_solution

SOURCES = ["Makefile", "src", "cells", "runner", "scripts", "tests/faults"]
BUILT = ["build/obj", "build/bin"]

# A copy has no virtual environment, so its placer runs in the interpreter that runs these tests
PYTHON = f"PYTHON={sys.executable}"


def copy_tree(target):
    # The built objects come along, so a patched copy recompiles only the file its patch touches
    subprocess.run(["make", "-s", "build/bin/weft"], cwd=ROOT, check=True)
    target.mkdir()
    for item in SOURCES + BUILT:
        source = ROOT / item
        if source.is_dir():
            shutil.copytree(source, target / item)
        else:
            (target / item).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / item)
    return target


def solve(tree, cell):
    subprocess.run(["make", "-s", PYTHON, f"build/place/{cell}.z3.sol"], cwd=tree, check=True, capture_output=True)
    return read_solution(tree / f"build/place/{cell}.z3.sol")[0]


def check(tree, cell):
    return subprocess.run(["build/bin/weft", "check", f"cells/{cell}.cdl", f"build/place/{cell}.z3.sol"], cwd=tree,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def trees(tmp_path_factory):
    base = tmp_path_factory.mktemp("faults")
    clean = copy_tree(base / "clean")
    planted = copy_tree(base / "planted")
    subprocess.run(["patch", "-p1", "--quiet", "-i", "tests/faults/drop_pad_spacing.patch"], cwd=planted, check=True)
    return clean, planted


def test_patch_says_it_is_a_test_bug():
    for patch in (ROOT / "tests/faults").glob("*.patch"):
        head = "".join(patch.read_text().splitlines(keepends=True)[:3]).lower()
        assert "deliberate test bug" in head, patch.name


def test_patches_apply_to_this_tree(tmp_path):
    for patch in (ROOT / "tests/faults").glob("*.patch"):
        run = subprocess.run(["patch", "-p1", "--dry-run", "--quiet", "-i", str(patch)], cwd=ROOT, capture_output=True,
                             text=True)
        assert run.returncode == 0, patch.name + ": " + run.stdout + run.stderr


def test_relaxed_optimum_is_strictly_lower(trees):
    clean, planted = trees
    assert solve(planted, "wc_inv_2") < solve(clean, "wc_inv_2")


def test_checker_refuses_the_relaxed_placement(trees):
    clean, planted = trees
    solve(clean, "wc_inv_2")
    solve(planted, "wc_inv_2")
    assert check(clean, "wc_inv_2").returncode == 0
    refused = check(planted, "wc_inv_2")
    assert refused.returncode == 1
    assert "li.3" in refused.stdout and "placement refused" in refused.stdout


# Faults of the wiring rules, planted in a copy and placed on the transmission-gate cases
WIRING = {
    "drop_segment_exclusivity": ("case_tg", "short between A and Y"),
    "drop_pin_access": ("case_mux2i", "pin access: a via landing on the pad of S at half site 4 touches dogleg of SB"),
}


def place_case(tree, cell):
    cdl = f"tests/cases/place/{cell}.cdl"
    (tree / "build/place").mkdir(parents=True, exist_ok=True)
    subprocess.run(["make", "-s", "build/bin/weft"], cwd=tree, check=True, capture_output=True)
    subprocess.run(["scripts/place.sh", cdl, "build/place"], cwd=tree, check=True, capture_output=True,
                   env={**os.environ, "PYTHON": sys.executable})
    return subprocess.run(["build/bin/weft", "check", cdl, f"build/place/{cell}.sol"], cwd=tree, capture_output=True,
                          text=True)


@pytest.mark.parametrize("fault", list(WIRING))
def test_checker_refuses_a_wiring_fault(fault, tmp_path):
    cell, message = WIRING[fault]
    tree = copy_tree(tmp_path / "planted")
    shutil.copytree(ROOT / "tests/cases/place", tree / "tests/cases/place")
    subprocess.run(["patch", "-p1", "--quiet", "-i", f"tests/faults/{fault}.patch"], cwd=tree, check=True)
    refused = place_case(tree, cell)
    assert refused.returncode == 1
    assert message in refused.stdout and "placement refused" in refused.stdout
