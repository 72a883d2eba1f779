"""A cell whose nets need more tracks than the cell has is reported as having no placement, and the runner
leaves no solution."""

import subprocess
import sys

from conftest import ROOT, read_solution

CASE = ROOT / "tests/cases/place/case_four_tgs.cdl"
# Wide enough for the devices of four TGs, whose lower bound is 4 sites
SITES = 14


def model(cdl, folder, drop=()):
    """The LP model within SITES, with its later objective levels and any named families of rows left out."""
    lp = folder / f"{cdl.stem}.lp"
    subprocess.run([str(ROOT / "build/bin/weft"), "model", str(cdl), str(folder / f"{cdl.stem}.smt2"), str(lp),
                    str(SITES)], check=True, capture_output=True)
    statements = lp.read_text().split(";")
    kept = [text for text in statements if not text.strip().startswith(("level_", *drop))]
    assert len(kept) < len(statements)
    lp.write_text(";".join(kept))
    return lp


def solve(lp):
    answer = lp.with_suffix(".sol")
    run = subprocess.run([sys.executable, str(ROOT / "runner/wc_solve.py"), "--solver", "ortools", "--model", str(lp),
                          "--out", str(answer)], capture_output=True, text=True)
    return run, answer


def test_four_tgs_have_no_placement(tmp_path):
    subprocess.run(["make", "-s", "build/bin/weft"], cwd=ROOT, check=True)
    run, answer = solve(model(CASE, tmp_path))
    assert run.returncode == 2, run.stdout + run.stderr
    assert f"no placement within {SITES} sites" in run.stderr
    assert not answer.exists()


def test_four_tgs_place_when_nets_may_share_a_track(tmp_path):
    # Without the spacing of two nets on one track the same model places, so the refusal rests on that spacing
    subprocess.run(["make", "-s", "build/bin/weft"], cwd=ROOT, check=True)
    run, answer = solve(model(CASE, tmp_path, drop=("ontrack_",)))
    assert run.returncode == 0, run.stdout + run.stderr
    assert read_solution(answer)[1]["width"] <= SITES


def test_three_tgs_place(tmp_path):
    subprocess.run(["make", "-s", "build/bin/weft"], cwd=ROOT, check=True)
    run, answer = solve(model(ROOT / "tests/cases/place/case_three_tgs.cdl", tmp_path))
    assert run.returncode == 0, run.stdout + run.stderr
    assert read_solution(answer)[1]["width"] <= SITES
