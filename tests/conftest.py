"""Shared helpers for the pytest suites: the repository root and solution files."""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECISION = re.compile(r"(x_|pad_|track_|li_|dogleg_)\w+|width")


def read_solution(path):
    """Objective tuple and variables of a wc_solve solution file."""
    objective = None
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if words[0] == "objective":
            objective = tuple(int(word) for word in words[1:])
        elif words[0] == "var":
            values[words[1]] = int(words[2])
    assert objective, f"{path} has no objective line"
    return objective, values


def placed_cells():
    """Cells that the Makefile places, in its order."""
    for line in (ROOT / "Makefile").read_text().splitlines():
        if line.startswith("PLACED :="):
            return line.split(":=", 1)[1].split()
    raise AssertionError("the Makefile has no PLACED line")


def decisions(values):
    """The variables a layout is drawn from."""
    return {name: value for name, value in values.items() if DECISION.fullmatch(name)}


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def placed_widths():
    """Widths of the placed test cells, printed at the end of the run."""
    return WIDTHS


@pytest.fixture(scope="session")
def solver_work():
    """CP-SAT's work on each placed cell against its limit, printed at the end of the run."""
    return WORK


WIDTHS = {}
WORK = {}


def pytest_terminal_summary(terminalreporter):
    if WIDTHS:
        terminalreporter.section("placed widths")
        for cell, sites in sorted(WIDTHS.items()):
            terminalreporter.write_line(f"{cell}: {sites} sites")
    if WORK:
        terminalreporter.section("solver work")
        for cell, line in sorted(WORK.items()):
            terminalreporter.write_line(f"{cell}: {line}")
