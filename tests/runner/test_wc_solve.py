"""Tests for runner/wc_solve.py: exit codes, solution file and answer reading."""

import importlib.util
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
RUNNER = ROOT / "runner" / "wc_solve.py"
CASES = ROOT / "tests" / "cases" / "runner"

EXPECTED_PLACEMENT3 = {
    "column_t1": 0, "column_t2": 1, "column_t3": 2,
    "slot_t1_0": 1, "slot_t1_1": 0, "slot_t1_2": 0,
    "slot_t2_0": 0, "slot_t2_1": 1, "slot_t2_2": 0,
    "slot_t3_0": 0, "slot_t3_1": 0, "slot_t3_2": 1,
    "span_net1": 1, "span_net2": 1,
}


def load_runner():
    spec = importlib.util.spec_from_file_location("wc_solve", RUNNER)
    module = importlib.util.module_from_spec(spec)
    # Dataclasses look up their module in sys.modules while the module loads.
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


wc_solve = load_runner()


def run(*arguments, env_extra=None):
    environment = dict(os.environ)
    environment.pop("WC_Z3", None)
    environment.update(env_extra or {})
    return subprocess.run(
        [sys.executable, str(RUNNER), *map(str, arguments)],
        capture_output=True, text=True, env=environment, check=False,
    )


def read_solution(path: Path) -> tuple[str, list[str]]:
    lines = path.read_text().splitlines()
    return lines[0], lines[1:]


def fake_z3(folder: Path, stdout: str, exit_code: int = 0, stderr: str = "") -> Path:
    """Write an executable that prints canned z3 output, for use through WC_Z3."""
    script = folder / "fake_z3"
    script.write_text(
        f"#!{sys.executable}\n"
        "import sys\n"
        f"sys.stdout.write({stdout!r})\n"
        f"sys.stderr.write({stderr!r})\n"
        f"sys.exit({exit_code})\n"
    )
    script.chmod(0o755)
    return script


STATISTICS = "(:max-memory 36.50\n :rlimit-count 6348\n :time 0.01)\n"
OBJECTIVE = "(objectives\n ((+ (* 3 span_net1) (* 2 span_net2) (* 1 column_t1)) 5)\n)\n"


def z3_values(values: dict[str, str]) -> str:
    return "(" + "\n ".join(f"({name} {value})" for name, value in values.items()) + ")\n"


PLACEMENT3_VALUES = {name: str(value) for name, value in EXPECTED_PLACEMENT3.items()}


# Optimal answers


@pytest.mark.parametrize("solver, suffix", [("z3", "smt2"), ("ortools", "lp")])
def test_placement3_optimal(tmp_path, solver, suffix):
    out = tmp_path / "placement3.sol"
    result = run("--solver", solver, "--model", CASES / f"placement3.{suffix}", "--out", out)
    assert result.returncode == 0, result.stderr
    assert f"solver {solver}" in result.stdout and "status optimal, objective 5" in result.stdout
    header, body = read_solution(out)
    limit = wc_solve.DEFAULT_LIMITS[solver]
    assert header.startswith(f"# wc_solve solution: solver {solver}, seed 1, limit {limit}, used ")
    assert body[:2] == ["status optimal", "objective 5"]
    assert body[2:] == [f"var {name} {value}" for name, value in sorted(EXPECTED_PLACEMENT3.items())]
    # z3's work is read back from its statistics block
    if solver == "z3":
        found = re.search(rf"objective 5, rlimit-count (\d+) of {limit}$", result.stdout.rstrip())
        assert found and int(found.group(1)) > 0, result.stdout
        assert header.endswith(f"used rlimit-count {found.group(1)} of {limit}")


def test_both_solvers_write_the_same_body(tmp_path):
    bodies = []
    for solver, suffix in (("z3", "smt2"), ("ortools", "lp")):
        out = tmp_path / f"{solver}.sol"
        result = run("--solver", solver, "--model", CASES / f"placement3.{suffix}", "--out", out, "--seed", 7)
        assert result.returncode == 0, result.stderr
        bodies.append(read_solution(out)[1])
    assert bodies[0] == bodies[1]


# Models with no solution


# A model without a width variable is plainly infeasible; one with it names its bound
@pytest.mark.parametrize("solver, suffix", [("z3", "smt2"), ("ortools", "lp")])
@pytest.mark.parametrize("case, message, other", [
    ("placement3_infeasible", "model {model} is infeasible", "no placement"),
    ("placement3_no_room", "no placement within 2 sites in model {model}", "is infeasible"),
])
def test_model_without_solution_exits_2(tmp_path, solver, suffix, case, message, other):
    out = tmp_path / "placement3.sol"
    out.write_text("stale solution\n")
    model = CASES / f"{case}.{suffix}"
    result = run("--solver", solver, "--model", model, "--out", out)
    assert result.returncode == wc_solve.EXIT_NO_PLACEMENT == 2, result.stderr
    assert message.format(model=model) in result.stderr
    assert other not in result.stderr
    assert "status infeasible" in result.stdout
    assert not out.exists()


@pytest.mark.parametrize(
    "solver, suffix, bound, wider",
    [
        ("z3", "smt2", "(<= width 2)", "(<= width 3)"),
        ("ortools", "lp", "1 <= width <= 2;", "1 <= width <= 3;"),
    ],
)
def test_one_site_more_places(tmp_path, solver, suffix, bound, wider):
    # Control for the case above: the same model within 3 sites has a placement.
    text = (CASES / f"placement3_no_room.{suffix}").read_text()
    assert text.count(bound) == 1
    model = tmp_path / f"placement3_room.{suffix}"
    model.write_text(text.replace(bound, wider))
    out = tmp_path / "placement3.sol"
    result = run("--solver", solver, "--model", model, "--out", out)
    assert result.returncode == 0, result.stderr
    assert "var width 3" in read_solution(out)[1]


@pytest.mark.parametrize(
    "assertion, bound",
    [
        ("(assert (and (>= width 1) (<= width 4)))", 4),
        ("(assert (! (<= width 4) :named room))", 4),
        ("(assert (>= 4 width))", 4),
        ("(assert (<= width 6))\n(assert (<= width 4))", 4),
        ("(assert (>= width 4))", None),
        ("(assert (<= width (+ 2 2)))", None),
        ("(assert (or (<= width 4) (<= width 6)))", None),
    ],
)
def test_smt_width_bound(assertion, bound):
    commands = wc_solve.parse_sexpressions("(declare-const width Int)\n" + assertion)
    assert wc_solve.smt_width_bound(commands, ["width"]) == bound


@pytest.mark.parametrize(
    "text, items",
    [
        ("((|x y| 3))", [[["x y", "3"]]]),
        ('(echo "say ""hi""")', [["echo", 'say "hi"']]),
        ("(|| 0)", [["", "0"]]),
    ],
)
def test_quoted_symbols_and_strings_read_back_whole(text, items):
    assert wc_solve.parse_sexpressions(text) == items


def test_z3_value_of_a_quoted_symbol_is_read():
    answer = "sat\n(objectives\n (|x y| 2)\n)\n((|x y| 2)\n (z 0))\n" + STATISTICS
    outcome = wc_solve.read_z3_answer(answer, ["x y", "z"], 100)
    assert outcome.values == {"x y": 2, "z": 0}


def test_smt_width_bound_needs_a_width_variable():
    commands = wc_solve.parse_sexpressions("(declare-const room Int)\n(assert (<= room 4))")
    assert wc_solve.smt_width_bound(commands, ["room"]) is None


# Limits reached


def test_z3_limit_of_one_exits_3(tmp_path):
    out = tmp_path / "placement3.sol"
    result = run("--solver", "z3", "--model", CASES / "placement3.smt2", "--out", out, "--limit", 1)
    assert result.returncode == 3, result.stderr
    assert "resource limit" in result.stderr
    assert not out.exists()


def test_cpsat_limit_of_one_exits_3(tmp_path):
    out = tmp_path / "placement6.sol"
    result = run("--solver", "ortools", "--model", CASES / "placement6.lp", "--out", out, "--limit", 1)
    assert result.returncode == 3, result.stderr
    assert "status unknown" in result.stdout and "CP-SAT status" in result.stderr
    assert not out.exists()


def test_cpsat_placement6_optimal_within_default_limit(tmp_path):
    out = tmp_path / "placement6.sol"
    result = run("--solver", "ortools", "--model", CASES / "placement6.lp", "--out", out)
    assert result.returncode == 0, result.stderr
    assert read_solution(out)[1][1] == "objective 67"


# Fake z3 answers


@pytest.mark.parametrize(
    "stdout, exit_code, stderr, reason",
    [
        pytest.param("unknown\n" + STATISTICS, 0, "", "answered unknown", id="unknown"),
        pytest.param(
            "unknown\n(objectives\n ((+ (* 3 span_net1) (* 2 span_net2) (* 1 column_t1))"
            "  (interval (* (- 1) oo) 7))\n)\n" + z3_values(PLACEMENT3_VALUES) + STATISTICS,
            0, "", "answered unknown", id="interrupted-optimisation",
        ),
        pytest.param(
            "sat\n(objectives\n ((+ (* 3 span_net1) (* 2 span_net2) (* 1 column_t1))"
            " (interval 5 7))\n)\n" + z3_values(PLACEMENT3_VALUES) + STATISTICS,
            0, "", "objective is a bound", id="sat-with-interval",
        ),
        pytest.param(
            '(error "line 44 column 10: max. resource limit exceeded")\n' + OBJECTIVE.replace(" 5)", " 0)")
            + '(error "line 46 column 121: model is not available")\n' + STATISTICS,
            1, "", "resource limit exceeded", id="error-then-plain-objective",
        ),
        pytest.param("sat\n" + OBJECTIVE + "garbage (((\n", 0, "", "unbalanced", id="junk"),
        pytest.param("sat\n" + OBJECTIVE + z3_values(PLACEMENT3_VALUES) + "WARNING: odd\n" + STATISTICS,
                     0, "", "replies before its statistics", id="extra-line"),
        pytest.param(
            "sat\n" + OBJECTIVE + z3_values({**PLACEMENT3_VALUES, "column_t2": "(/ 1 2)"}) + STATISTICS,
            0, "", "column_t2 is not an integer", id="non-integer-value",
        ),
        pytest.param(
            "sat\n" + OBJECTIVE
            + z3_values({k: v for k, v in PLACEMENT3_VALUES.items() if k != "span_net2"}) + STATISTICS,
            0, "", "missing ['span_net2']", id="missing-value",
        ),
        pytest.param("sat\n" + OBJECTIVE + z3_values(PLACEMENT3_VALUES), 0, "", "statistics block", id="no-statistics"),
        pytest.param(
            "sat\n" + OBJECTIVE + z3_values(PLACEMENT3_VALUES) + STATISTICS, 134, "", "exit code 134", id="crash-exit"
        ),
        pytest.param(
            "sat\n" + OBJECTIVE + z3_values(PLACEMENT3_VALUES) + STATISTICS, 0, "segfault", "segfault", id="stderr"
        ),
        pytest.param("", 0, "", "printed nothing", id="no-output"),
    ],
)
def test_fake_z3_answer_exits_3(tmp_path, stdout, exit_code, stderr, reason):
    out = tmp_path / "placement3.sol"
    out.write_text("stale solution\n")
    fake = fake_z3(tmp_path, stdout, exit_code, stderr)
    result = run("--solver", "z3", "--model", CASES / "placement3.smt2", "--out", out, env_extra={"WC_Z3": str(fake)})
    assert result.returncode == 3, (result.stdout, result.stderr)
    assert reason in result.stderr
    assert not out.exists()


def test_fake_z3_full_answer_exits_0(tmp_path):
    # Control for the cases above: the same fake with a complete answer passes.
    out = tmp_path / "placement3.sol"
    fake = fake_z3(tmp_path, "sat\n" + OBJECTIVE + z3_values(PLACEMENT3_VALUES) + STATISTICS)
    result = run("--solver", "z3", "--model", CASES / "placement3.smt2", "--out", out, "--limit", 9000,
                 env_extra={"WC_Z3": str(fake)})
    assert result.returncode == 0, result.stderr
    header, body = read_solution(out)
    assert body[2:] == [f"var {k} {v}" for k, v in sorted(EXPECTED_PLACEMENT3.items())]
    # The statistics block's rlimit-count reaches the report line and the header
    assert result.stdout.rstrip().endswith("objective 5, rlimit-count 6348 of 9000"), result.stdout
    assert header.endswith(", limit 9000, used rlimit-count 6348 of 9000")


def test_z3_lexicographic_objectives_are_all_written(tmp_path):
    # The placer's SMT-LIB2 minimises its levels in priority order; each value is kept.
    text = (CASES / "placement3.smt2").read_text()
    model = tmp_path / "levels.smt2"
    model.write_text(text.replace("(check-sat)", "(minimize column_t3)\n(check-sat)"))
    out = tmp_path / "levels.sol"
    result = run("--solver", "z3", "--model", model, "--out", out)
    assert result.returncode == 0, result.stderr
    assert read_solution(out)[1][1] == "objective 5 2"


def test_z3_gets_seed_limit_and_one_thread(tmp_path):
    recorded = tmp_path / "arguments.txt"
    script = tmp_path / "recording_z3"
    script.write_text(
        f"#!{sys.executable}\n"
        "import sys\n"
        f"open({str(recorded)!r}, 'w').write(' '.join(sys.argv[1:]))\n"
        "print('unknown')\n"
        "print('(:rlimit-count 1)')\n"
    )
    script.chmod(0o755)
    model = CASES / "placement3.smt2"
    result = run(
        "--solver", "z3", "--model", model, "--out", tmp_path / "placement3.sol", "--seed", 5, "--limit", 1234,
        env_extra={"WC_Z3": str(script)},
    )
    assert result.returncode == 3, result.stderr
    assert recorded.read_text().split() == [
        "-smt2", "-st", "rlimit=1234", "smt.random_seed=5", "sat.random_seed=5", "smt.threads=1", "sat.threads=1",
        str(model),
    ]


def test_z3_negative_values_are_read():
    answer = "sat\n(objectives\n (x (- 4))\n)\n((x (- 4))\n (y 0))\n" + STATISTICS
    outcome = wc_solve.read_z3_answer(answer, ["x", "y"], 100)
    assert (outcome.status, outcome.objective, outcome.values) == ("optimal", (-4,), {"x": -4, "y": 0})


# CP-SAT answer checks


def test_cpsat_branches_are_summed_over_levels(tmp_path, monkeypatch):
    # placement6 with two later levels, each bounded as the LP writer bounds them
    lines = []
    for line in (CASES / "placement6.lp").read_text().splitlines():
        if line.startswith("0 <= slot_t1_0"):
            lines += ["level_2: " + " + ".join(f"column_t{tier}" for tier in range(1, 7)) + " >= -31;",
                      "level_3:  - column_t1 >= -6;"]
        lines.append(line)
    model = tmp_path / "levels.lp"
    model.write_text("\n".join(lines) + "\n")

    # Record each level's solver as the runner makes it
    from ortools.sat.python import cp_model
    made = []

    class RecordingSolver(cp_model.CpSolver):
        def __init__(self):
            super().__init__()
            made.append(self)

    monkeypatch.setattr(cp_model, "CpSolver", RecordingSolver)
    outcome = wc_solve.solve_with_cpsat(model, 1, wc_solve.DEFAULT_LIMITS["ortools"])
    assert outcome.status == "optimal" and outcome.objective == (67, 15, -2)
    assert len(made) == 3
    total = sum(solver.num_branches for solver in made)
    assert total > 0
    assert f", branches {total}, 3 of 3 levels" in outcome.work, outcome.work


def test_cpsat_half_value_is_unreadable():
    with pytest.raises(wc_solve.Unreadable, match="not an integer"):
        wc_solve.outcome_from_cpsat("OPTIMAL", 5.0, {"x": 0.5, "y": 1.0}, ["x", "y"], "")


def test_cpsat_missing_value_is_unreadable():
    with pytest.raises(wc_solve.Unreadable, match="no value for y"):
        wc_solve.outcome_from_cpsat("OPTIMAL", 5.0, {"x": 1.0}, ["x", "y"], "")


def test_cpsat_near_integer_values_are_rounded():
    outcome = wc_solve.outcome_from_cpsat("OPTIMAL", 4.9999999999, {"x": 2.0000000001, "y": -0.0}, ["x", "y"], "")
    assert (outcome.status, outcome.objective, outcome.values) == ("optimal", (5,), {"x": 2, "y": 0})


@pytest.mark.parametrize("status", ["FEASIBLE", "UNKNOWN", "MODEL_INVALID"])
def test_cpsat_unproven_status_is_unknown(status):
    assert wc_solve.outcome_from_cpsat(status, 5.0, {"x": 1.0}, ["x"], "").status == "unknown"


# LP reading


def test_lp_in_cplex_form_exits_3(tmp_path):
    model = tmp_path / "cplex.lp"
    model.write_text("Minimize\n obj: x\nSubject To\n c1: x >= 1\nBounds\n 0 <= x <= 3\nGeneral\n x\nEnd\n")
    out = tmp_path / "cplex.sol"
    result = run("--solver", "ortools", "--model", model, "--out", out)
    assert result.returncode == 3, result.stderr
    assert "cannot read" in result.stderr
    assert not out.exists()


def test_lp_reader_keeps_exact_integers(tmp_path):
    model = tmp_path / "weights.lp"
    model.write_text("min: 6983516160 w - 3 x;\nc1: w + x >= 1;\n-2 <= x <= 2;\n1 <= w <= 4;\nint w, x;\n")
    linear = wc_solve.linear_model_from_proto(wc_solve.read_lp_file(model))
    assert linear.names == ["w", "x"]
    assert linear.domains == [(1, 4), (-2, 2)]
    assert linear.objective == {0: 6983516160, 1: -3}
    assert linear.constraints == [("c1", {0: 1, 1: 1}, 1, None)]


@pytest.mark.parametrize(
    "text, message",
    [
        ("min: x;\nc1: x >= 1;\n0 <= x <= 3;\n", "not declared int"),
        ("max: x;\nc1: x >= 1;\n0 <= x <= 3;\nint x;\n", "maximises"),
        ("min: 0.5 x;\nc1: x >= 1;\n0 <= x <= 3;\nint x;\n", "not an integer"),
        ("min: x;\nc1: x >= 1.5;\n0 <= x <= 3;\nint x;\n", "not an integer"),
        # The OR-Tools reader leaves the lower bound at minus infinity, not at 0 as lp_solve does.
        ("min: x;\nc1: x >= 1;\nx <= 3;\nint x;\n", "finite bounds"),
        ("min: x + 7;\nc1: x >= 1;\n0 <= x <= 3;\nint x;\n", "cannot read"),
    ],
)
def test_lp_reader_rejects(tmp_path, text, message):
    model = tmp_path / "model.lp"
    model.write_text(text)
    with pytest.raises(wc_solve.Unreadable, match=message):
        wc_solve.linear_model_from_proto(wc_solve.read_lp_file(model))


# Missing or broken inputs and tools


def test_missing_z3_exits_4(tmp_path):
    out = tmp_path / "placement3.sol"
    out.write_text("stale solution\n")
    missing = tmp_path / "no_such_z3"
    model = CASES / "placement3.smt2"
    result = run("--solver", "z3", "--model", model, "--out", out, env_extra={"WC_Z3": str(missing)})
    assert result.returncode == 4, result.stderr
    assert "no_such_z3" in result.stderr
    assert not out.exists()


def test_ortools_not_importable_exits_4(tmp_path):
    # A package named ortools that fails on import stands in for a missing install.
    shadow = tmp_path / "shadow" / "ortools"
    shadow.mkdir(parents=True)
    (shadow / "__init__.py").write_text("raise ImportError('ortools withheld for this test')\n")
    out = tmp_path / "placement3.sol"
    result = run(
        "--solver", "ortools", "--model", CASES / "placement3.lp", "--out", out,
        env_extra={"PYTHONPATH": str(shadow.parent)},
    )
    assert result.returncode == 4, result.stderr
    assert "ortools is not importable" in result.stderr and "`make venv` installs" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("solver, suffix", [("z3", "smt2"), ("ortools", "lp")])
def test_missing_model_fails(tmp_path, solver, suffix):
    out = tmp_path / "placement3.sol"
    result = run("--solver", solver, "--model", tmp_path / f"absent.{suffix}", "--out", out)
    assert result.returncode == 4
    assert not out.exists()


# A model cut short exits 3, and one with a width bound does not claim no placement
@pytest.mark.parametrize("solver, suffix", [("z3", "smt2"), ("ortools", "lp")])
@pytest.mark.parametrize("case", ["placement3", "placement3_no_room"])
def test_truncated_model_fails(tmp_path, solver, suffix, case):
    text = (CASES / f"{case}.{suffix}").read_text()
    model = tmp_path / f"truncated.{suffix}"
    model.write_text(text[: len(text) // 2])
    out = tmp_path / "placement3.sol"
    result = run("--solver", solver, "--model", model, "--out", out)
    assert result.returncode == 3, result.stderr
    assert "no placement" not in result.stderr
    assert not out.exists()


def test_smt_model_without_every_variable_in_get_value_fails(tmp_path):
    text = (CASES / "placement3.smt2").read_text().replace(" span_net2))", "))")
    model = tmp_path / "partial.smt2"
    model.write_text(text)
    out = tmp_path / "placement3.sol"
    result = run("--solver", "z3", "--model", model, "--out", out)
    assert result.returncode == 3, result.stderr
    assert "span_net2" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize(
    "arguments",
    [
        ["--solver", "nokit"],
        ["--limit", "0"],
        ["--seed", "-1"],
        ["--limit", "many"],
    ],
)
def test_usage_error_exits_4(tmp_path, arguments):
    out = tmp_path / "placement3.sol"
    base = {"--solver": "z3", "--model": str(CASES / "placement3.smt2"), "--out": str(out)}
    base.update(dict(zip(arguments[::2], arguments[1::2])))
    result = run(*[item for pair in base.items() for item in pair])
    assert result.returncode == 4, result.stderr
    assert not out.exists()
