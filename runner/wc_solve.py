#!/usr/bin/env python3
"""Solve one placement model with z3 or OR-Tools CP-SAT and write its solution file."""

from __future__ import annotations

import argparse
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

# Exit codes. Any other code is a fault in the runner itself.
EXIT_OPTIMAL = 0
# No solution: no placement within the upper bound of the model's width, or an infeasible model without one
EXIT_NO_PLACEMENT = 2
# Unknown, a limit reached, an optimum not proven, or a model or answer that cannot be read
EXIT_UNDECIDED = 3
# The solver cannot be run, the model file is missing, or a usage error
EXIT_CANNOT_RUN = 4

# Default limits per solver. z3 counts rlimit units, CP-SAT counts conflicts for each level.
DEFAULT_LIMITS = {"z3": 50_000_000, "ortools": 2_000_000}

# z3 reads rlimit and its seeds as 32-bit unsigned values, CP-SAT its seed as int32.
MAX_LIMIT = 2**32 - 1
MAX_SEED = 2**31 - 1

INTEGER_TOLERANCE = 1e-6

# The placer model's width in sites, whose upper bound is the search bound
WIDTH = "width"


class CannotRun(Exception):
    """The solver or the model file cannot be used at all (exit 4)."""


class Unreadable(Exception):
    """A model or solver answer the runner cannot read (exit 3)."""


@dataclasses.dataclass
class Outcome:
    status: str  # optimal, infeasible, unknown or unreadable
    reason: str = ""
    objective: tuple[int, ...] | None = None  # one value, or z3's values in priority order
    values: dict[str, int] = dataclasses.field(default_factory=dict)
    work: str = ""
    width_bound: int | None = None  # upper bound of the model's width variable, if it has one


# z3 path


class SmtString(str):
    """An SMT-LIB string literal, kept apart from symbols."""


DIGITS = re.compile(r"[0-9]+")
SMT_TOKEN = re.compile(r'\s+|;[^\n]*|\(|\)|"(?:[^"]|"")*"|\|[^|]*\||[^\s()";|]+')


def parse_sexpressions(text: str) -> list:
    """Read SMT-LIB text into nested lists of symbols and strings."""
    stack: list[list] = [[]]
    position = 0
    while position < len(text):
        match = SMT_TOKEN.match(text, position)
        if match is None:
            raise Unreadable(f"unexpected character at offset {position}: {text[position:position + 20]!r}")
        token = match.group()
        position = match.end()
        if token[0].isspace() or token[0] == ";":
            continue
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) == 1:
                raise Unreadable(f"unbalanced ')' at offset {match.start()}")
            closed = stack.pop()
            stack[-1].append(closed)
        elif token[0] == '"':
            stack[-1].append(SmtString(token[1:-1].replace('""', '"')))
        elif token[0] == "|":
            stack[-1].append(token[1:-1])
        else:
            stack[-1].append(token)
    if len(stack) != 1:
        raise Unreadable("unbalanced '(' at end of text")
    return stack[0]


def smt_integer(item) -> int | None:
    """Return the value of an integer literal such as 7 or (- 7), else None."""
    if isinstance(item, str) and not isinstance(item, SmtString) and DIGITS.fullmatch(item):
        return int(item)
    if isinstance(item, list) and len(item) == 2 and item[0] == "-":
        magnitude = smt_integer(item[1])
        if magnitude is not None and isinstance(item[1], str):
            return -magnitude
    return None


def smt_model_variables(commands: list) -> list[str]:
    """Return the Int constants of the model, checking that get-value lists them all."""
    declared: list[str] = []
    requested: list[str] | None = None
    for command in commands:
        if not isinstance(command, list) or not command:
            raise Unreadable(f"model has a bare atom at top level: {command!r}")
        head = command[0]
        if head == "declare-const" and len(command) == 3:
            name, sort = command[1], command[2]
        elif head == "declare-fun" and len(command) == 4 and command[2] == []:
            name, sort = command[1], command[3]
        elif head in ("declare-const", "declare-fun"):
            raise Unreadable(f"model declares a function the runner does not handle: {command!r}")
        elif head == "get-value":
            if requested is not None or len(command) != 2 or not isinstance(command[1], list):
                raise Unreadable("model must have exactly one (get-value (...)) command")
            requested = command[1]
            continue
        else:
            continue
        if sort != "Int":
            raise Unreadable(f"model variable {name} has sort {sort!r}; the runner reads Int only")
        declared.append(name)
    if requested is None:
        raise Unreadable("model has no (get-value (...)) command")
    if any(not isinstance(name, str) or isinstance(name, SmtString) for name in requested):
        raise Unreadable("model get-value lists something other than variable names")
    missing = sorted(set(declared) - set(requested))
    extra = sorted(set(requested) - set(declared))
    if missing or extra or len(requested) != len(set(requested)):
        raise Unreadable(
            f"model get-value does not list each variable once (missing {missing[:5]}, undeclared {extra[:5]})"
        )
    return declared


def smt_width_bound(commands: list, variables: list[str]) -> int | None:
    """Return the least upper bound that a top-level assertion puts on width, or None."""
    if WIDTH not in variables:
        return None
    bounds = []
    for command in commands:
        if not (isinstance(command, list) and len(command) == 2 and command[0] == "assert"):
            continue
        body = command[1]
        # Unwrap a named assertion
        if isinstance(body, list) and len(body) >= 2 and body[0] == "!":
            body = body[1]
        terms = body[1:] if isinstance(body, list) and body and body[0] == "and" else [body]
        for term in terms:
            if not (isinstance(term, list) and len(term) == 3):
                continue
            if term[0] == "<=" and term[1] == WIDTH:
                bound = smt_integer(term[2])
            elif term[0] == ">=" and term[2] == WIDTH:
                bound = smt_integer(term[1])
            else:
                continue
            if bound is not None:
                bounds.append(bound)
    return min(bounds, default=None)


def z3_statistics(item) -> dict[str, str] | None:
    """Return the (:key value ...) block printed by z3 -st, or None if item is not one."""
    if not isinstance(item, list) or not item or not str(item[0]).startswith(":"):
        return None
    if len(item) % 2:
        raise Unreadable("z3 statistics block has an odd number of entries")
    return {str(item[index]): str(item[index + 1]) for index in range(0, len(item), 2)}


def z3_error_text(item) -> str | None:
    if isinstance(item, list) and len(item) == 2 and item[0] == "error" and isinstance(item[1], SmtString):
        return str(item[1])
    return None


def read_z3_answer(output: str, variables: list[str], limit: int) -> Outcome:
    """Turn the stdout of z3 -st into an Outcome; anything unexpected raises Unreadable."""
    items = parse_sexpressions(output)
    if not items:
        raise Unreadable("z3 printed nothing")
    statistics = z3_statistics(items[-1])
    if statistics is None:
        raise Unreadable("z3 output does not end with its statistics block")
    items = items[:-1]
    work = f"rlimit-count {statistics.get(':rlimit-count', 'missing')} of {limit}"
    first = items[0] if items else None

    # First reply decides the verdict
    error = z3_error_text(first)
    if error is not None:
        # z3 reports a resource limit hit before the first model as an error, and then
        # still prints an objective that looks like a plain value, so stop here.
        return Outcome("unknown", f"z3 error: {error}", work=work)
    if first == "unsat":
        return Outcome("infeasible", "z3 answered unsat", work=work)
    if first == "unknown":
        return Outcome("unknown", "z3 answered unknown (limit reached or search gave up)", work=work)
    if first != "sat":
        raise Unreadable(f"z3 first reply is {first!r}, not sat, unsat or unknown")
    if len(items) != 3:
        raise Unreadable(f"z3 printed {len(items)} replies before its statistics, expected sat, objectives, values")

    # Each objective must be an exact value
    objectives = items[1]
    if not (isinstance(objectives, list) and len(objectives) >= 2 and objectives[0] == "objectives"):
        raise Unreadable(f"z3 objectives reply has an unexpected form: {objectives!r}"[:300])
    levels = []
    for entry in objectives[1:]:
        if not (isinstance(entry, list) and len(entry) == 2):
            raise Unreadable(f"z3 objectives entry has an unexpected form: {entry!r}"[:300])
        level = smt_integer(entry[1])
        if level is None:
            return Outcome("unknown", f"z3 objective is a bound, not a value: {entry[1]!r}"[:300], work=work)
        levels.append(level)
    objective = tuple(levels)

    # Model values
    values: dict[str, int] = {}
    for pair in items[2] if isinstance(items[2], list) else [None]:
        if not (isinstance(pair, list) and len(pair) == 2 and isinstance(pair[0], str)):
            raise Unreadable(f"z3 get-value reply has an unexpected entry: {pair!r}"[:300])
        value = smt_integer(pair[1])
        if value is None:
            raise Unreadable(f"z3 value of {pair[0]} is not an integer: {pair[1]!r}"[:300])
        if pair[0] in values:
            raise Unreadable(f"z3 gave {pair[0]} twice")
        values[pair[0]] = value
    if set(values) != set(variables):
        missing = sorted(set(variables) - set(values))
        unexpected = sorted(set(values) - set(variables))
        raise Unreadable(f"z3 values do not match the model (missing {missing[:5]}, unexpected {unexpected[:5]})")
    return Outcome("optimal", "", objective, values, work)


def find_z3() -> str:
    override = os.environ.get("WC_Z3")
    if override is not None:
        if not (os.path.isfile(override) and os.access(override, os.X_OK)):
            raise CannotRun(f"WC_Z3 names {override!r}, which is not an executable file")
        return override
    found = shutil.which("z3")
    if found is None:
        raise CannotRun("z3 not found on PATH (install the Debian package z3)")
    return found


def z3_command(binary: str, model: Path, seed: int, limit: int) -> list[str]:
    return [
        binary,
        "-smt2",
        "-st",
        f"rlimit={limit}",
        f"smt.random_seed={seed}",
        f"sat.random_seed={seed}",
        "smt.threads=1",
        "sat.threads=1",
        str(model),
    ]


def solve_with_z3(model: Path, seed: int, limit: int) -> Outcome:
    try:
        commands = parse_sexpressions(read_model_text(model))
        variables = smt_model_variables(commands)
    except Unreadable as error:
        raise Unreadable(f"SMT-LIB model: {error}") from error
    width_bound = smt_width_bound(commands, variables)
    command = z3_command(find_z3(), model, seed, limit)
    try:
        completed = subprocess.run(command, capture_output=True, encoding="utf-8", errors="replace", check=False)
    except OSError as error:
        raise CannotRun(f"cannot start z3: {error}") from error
    if completed.returncode < 0:
        raise Unreadable(f"z3 stopped by signal {-completed.returncode}: {completed.stderr.strip()[:300]}")
    if completed.stderr.strip():
        raise Unreadable(f"z3 wrote to stderr (exit {completed.returncode}): {completed.stderr.strip()[:300]}")
    try:
        outcome = read_z3_answer(completed.stdout, variables, limit)
    except Unreadable as error:
        count = re.search(r":rlimit-count\s+(\d+)", completed.stdout)
        work = f"rlimit-count {count.group(1) if count else 'missing'} of {limit}"
        return Outcome("unreadable", f"z3 answer: {error}", work=work)
    # z3 exits 1 after unsat because the final get-value has no model to show.
    accepted = {"optimal": (0,), "infeasible": (0, 1)}.get(outcome.status)
    if accepted is not None and completed.returncode not in accepted:
        reason = f"z3 exit code {completed.returncode} after {outcome.status} answer"
        return Outcome("unknown", reason, work=outcome.work)
    outcome.width_bound = width_bound
    return outcome


# OR-Tools CP-SAT path


@dataclasses.dataclass
class LinearModel:
    """An integer linear model to minimise, with every number checked to be whole."""

    names: list[str]
    domains: list[tuple[int, int]]
    constraints: list[tuple[str, dict[int, int], int | None, int | None]]  # name, terms, lower, upper
    objective: dict[int, int]
    offset: int


def whole_bound(value: float, what: str) -> int | None:
    """Return a finite bound as an integer, or None for an infinite one."""
    if math.isinf(value):
        return None
    return whole_number(value, what)


def linear_model_from_proto(proto) -> LinearModel:
    """Check an MPModelProto from the OR-Tools LP reader and turn it into a LinearModel."""
    if proto.maximize:
        raise Unreadable("LP model maximises; the runner solves minimisation models only")
    if len(proto.general_constraint) or proto.HasField("quadratic_objective"):
        raise Unreadable("LP model has general constraints or a quadratic objective")
    if not proto.variable:
        raise Unreadable("LP model has no variables")
    names, domains, objective = [], [], {}
    for index, variable in enumerate(proto.variable):
        name = variable.name
        if not variable.is_integer:
            raise Unreadable(f"LP variable {name or index} is not declared int")
        low = whole_bound(variable.lower_bound, f"the lower bound of {name}")
        high = whole_bound(variable.upper_bound, f"the upper bound of {name}")
        if low is None or high is None:
            raise Unreadable(f"LP variable {name} has no finite bounds; the runner needs both")
        names.append(name)
        domains.append((low, high))
        coefficient = whole_number(variable.objective_coefficient, f"the objective coefficient of {name}")
        if coefficient:
            objective[index] = coefficient
    if len(set(names)) != len(names):
        raise Unreadable("LP model names a variable twice")
    constraints = []
    for number, constraint in enumerate(proto.constraint, start=1):
        name = constraint.name or f"row{number}"
        terms: dict[int, int] = {}
        for index, coefficient in zip(constraint.var_index, constraint.coefficient):
            terms[index] = terms.get(index, 0) + whole_number(coefficient, f"a coefficient in {name}")
        lower = whole_bound(constraint.lower_bound, f"the lower side of {name}")
        upper = whole_bound(constraint.upper_bound, f"the upper side of {name}")
        constraints.append((name, terms, lower, upper))
    offset = whole_number(proto.objective_offset, "the objective offset")
    return LinearModel(names, domains, constraints, objective, offset)


def read_lp_file(path: Path):
    """Read an LP file with OR-Tools' reader and return its MPModelProto."""
    from ortools.linear_solver.python import model_builder

    builder = model_builder.Model()
    # The reader logs a failure, and the whole file with it, to file descriptor 2.
    # Catch that output so a reject gives one short message.
    with tempfile.TemporaryFile() as log:
        saved = os.dup(2)
        sys.stderr.flush()
        os.dup2(log.fileno(), 2)
        try:
            read = builder.import_from_lp_file(str(path))
        finally:
            os.dup2(saved, 2)
            os.close(saved)
        log.seek(0)
        message = log.read(400).decode("utf-8", "replace")
    # A rejected file leaves an empty model that CP-SAT would call optimal.
    if not read:
        reason = next((line.split("] ", 1)[1] for line in message.splitlines() if "] " in line), "no message")
        raise Unreadable(f"OR-Tools cannot read {path} as an lp_solve LP file ({reason[:120]})")
    return builder.export_to_proto()


def outcome_from_cpsat(
    status_name: str, objective: float | None, values: dict[str, float], variables: list[str], work: str
) -> Outcome:
    """Turn a CP-SAT status, objective and values into an Outcome, checking each number."""
    if status_name == "INFEASIBLE":
        return Outcome("infeasible", "CP-SAT status INFEASIBLE", work=work)
    if status_name != "OPTIMAL":
        return Outcome("unknown", f"CP-SAT status {status_name}", work=work)
    checked: dict[str, int] = {}
    for name in variables:
        if name not in values:
            raise Unreadable(f"CP-SAT gave no value for {name}")
        checked[name] = whole_number(values[name], name)
    if set(values) - set(variables):
        raise Unreadable(f"CP-SAT gave values for unknown variables {sorted(set(values) - set(variables))[:5]}")
    if objective is None:
        raise Unreadable("CP-SAT gave no objective value")
    return Outcome("optimal", "", (whole_number(objective, "the objective"),), checked, work)


def whole_number(value: float, what: str) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise Unreadable(f"value of {what} is not a finite number: {value!r}")
    nearest = round(value)
    if abs(value - nearest) > INTEGER_TOLERANCE:
        raise Unreadable(f"value of {what} is {value!r}, not an integer")
    return int(nearest)


def solve_with_cpsat(model_path: Path, seed: int, limit: int) -> Outcome:
    try:
        from ortools.sat.python import cp_model
    except ImportError as error:
        raise CannotRun(
            f"ortools is not importable ({error}); `make venv` installs the pinned version into build/venv"
        ) from error
    model = linear_model_from_proto(read_lp_file(model_path))
    width_bound = model.domains[model.names.index(WIDTH)][1] if WIDTH in model.names else None

    # Build the CP-SAT model
    cp = cp_model.CpModel()
    variables = [cp.new_int_var(low, high, name) for name, (low, high) in zip(model.names, model.domains)]

    def linear(terms: dict[int, int]):
        return cp_model.LinearExpr.weighted_sum([variables[index] for index in terms], list(terms.values()))

    # Rows level_2, level_3 ... are later objectives, not constraints
    levels = [model.objective]
    for name, terms, lower, upper in model.constraints:
        if name.startswith("level_"):
            if name != f"level_{len(levels) + 1}" or upper is not None:
                raise Unreadable(f"LP objective row {name} is out of order or bounded above")
            levels.append(terms)
            continue
        expression = linear(terms)
        if lower is not None and lower == upper:
            cp.add(expression == lower).with_name(name)
            continue
        if lower is not None:
            cp.add(expression >= lower).with_name(name)
        if upper is not None:
            cp.add(expression <= upper).with_name(name)

    # Minimise each level in turn with one worker, a fixed seed and a conflict
    # limit, then hold it at its optimum for the next
    reached: list[int] = []
    conflicts = branches = 0
    values: dict[str, float] = {}
    outcome = Outcome("unknown", "no level solved")
    for number, level in enumerate(levels, start=1):
        offset = model.offset if number == 1 else 0
        cp.minimize(linear(level) + offset)
        problem = cp.validate()
        if problem:
            raise Unreadable(f"CP-SAT rejects the model: {problem}")
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = seed
        solver.parameters.max_number_of_conflicts = limit
        status = solver.solve(cp)
        status_name = solver.status_name(status)
        conflicts += solver.num_conflicts
        branches += solver.num_branches
        work = f"conflicts {conflicts} of {limit} a level, branches {branches}, {number} of {len(levels)} levels"
        objective = None
        values = {}
        if status_name == "OPTIMAL":
            objective = solver.objective_value
            values = {name: solver.value(variable) for name, variable in zip(model.names, variables)}
        outcome = outcome_from_cpsat(status_name, objective, values, model.names, work)
        outcome.width_bound = width_bound
        if outcome.status != "optimal":
            return outcome
        # Objective from the values, exact where the float one may round
        exact = offset + sum(c * outcome.values[model.names[i]] for i, c in level.items())
        if (exact,) != outcome.objective:
            raise Unreadable(f"CP-SAT objective {objective!r} differs from {exact} summed from its values")
        reached.append(exact)
        cp.add(linear(level) == exact - offset)
        cp.clear_hints()
        for variable, name in zip(variables, model.names):
            cp.add_hint(variable, outcome.values[name])
    outcome.objective = tuple(reached)
    return outcome


# Shared steps


def read_model_text(model: Path) -> str:
    try:
        return model.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise Unreadable(f"model file {model} is not UTF-8 text: {error}") from error
    except OSError as error:
        raise CannotRun(f"cannot read model file {model}: {error}") from error


def solution_text(solver: str, seed: int, limit: int, outcome: Outcome) -> str:
    lines = [
        f"# wc_solve solution: solver {solver}, seed {seed}, limit {limit}, used {outcome.work or 'unknown'}",
        "status optimal",
        "objective " + " ".join(map(str, outcome.objective)),
    ]
    lines += [f"var {name} {outcome.values[name]}" for name in sorted(outcome.values)]
    return "\n".join(lines) + "\n"


def write_atomically(path: Path, text: str) -> None:
    """Write to a temporary file in the same folder, then rename over path."""
    handle = tempfile.NamedTemporaryFile(
        "w", encoding="utf-8", dir=path.parent, prefix=f".{path.name}.", suffix=".tmp", delete=False
    )
    try:
        with handle:
            handle.write(text)
        # The temporary file is created with mode 0600; give it the usual umask mode instead.
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(handle.name, 0o666 & ~umask)
        os.replace(handle.name, path)
    except BaseException:
        Path(handle.name).unlink(missing_ok=True)
        raise


class UsageParser(argparse.ArgumentParser):
    # argparse exits 2 on a usage error, which the build reads as no placement.
    def error(self, message: str):
        self.print_usage(sys.stderr)
        print(f"wc_solve: usage error: {message}", file=sys.stderr)
        sys.exit(EXIT_CANNOT_RUN)


def parse_arguments(argv: list[str] | None) -> argparse.Namespace:
    parser = UsageParser(prog="wc_solve.py", description=__doc__.splitlines()[0])
    parser.add_argument("--solver", required=True, choices=("z3", "ortools"))
    parser.add_argument("--model", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--seed", type=int, default=1, help="random seed (default 1)")
    parser.add_argument(
        "--limit",
        type=int,
        help=f"z3 rlimit (default {DEFAULT_LIMITS['z3']}) or CP-SAT conflicts for each objective level "
        f"(default {DEFAULT_LIMITS['ortools']})",
    )
    arguments = parser.parse_args(argv)
    if arguments.limit is None:
        arguments.limit = DEFAULT_LIMITS[arguments.solver]
    if not 1 <= arguments.limit <= MAX_LIMIT:
        parser.error(f"--limit must be between 1 and {MAX_LIMIT}")
    if not 0 <= arguments.seed <= MAX_SEED:
        parser.error(f"--seed must be between 0 and {MAX_SEED}")
    return arguments


def main(argv: list[str] | None = None) -> int:
    arguments = parse_arguments(argv)
    model, out = arguments.model, arguments.out

    # Check paths and drop a stale solution
    if out.is_dir() or not out.parent.is_dir():
        print(f"wc_solve: --out {out} must be a file in an existing folder", file=sys.stderr)
        return EXIT_CANNOT_RUN
    if not model.is_file():
        print(f"wc_solve: model file {model} not found", file=sys.stderr)
        return EXIT_CANNOT_RUN
    if out.exists() and out.samefile(model):
        print(f"wc_solve: --out {out} is the model file", file=sys.stderr)
        return EXIT_CANNOT_RUN
    out.unlink(missing_ok=True)

    # Solve
    solve = solve_with_z3 if arguments.solver == "z3" else solve_with_cpsat
    try:
        outcome = solve(model, arguments.seed, arguments.limit)
    except CannotRun as error:
        print(f"wc_solve: cannot run {arguments.solver} on {model}: {error}", file=sys.stderr)
        return EXIT_CANNOT_RUN
    except Unreadable as error:
        outcome = Outcome("unreadable", str(error))

    # Report
    objective = "none" if outcome.objective is None else " ".join(map(str, outcome.objective))
    print(
        f"wc_solve: solver {arguments.solver}, model {model}, status {outcome.status}, "
        f"objective {objective}, {outcome.work or 'work unknown'}"
    )
    if outcome.status == "infeasible":
        if outcome.width_bound is None:
            print(f"wc_solve: model {model} is infeasible ({outcome.reason})", file=sys.stderr)
        else:
            print(
                f"wc_solve: no placement within {outcome.width_bound} sites in model {model} ({outcome.reason})",
                file=sys.stderr,
            )
        return EXIT_NO_PLACEMENT
    if outcome.status != "optimal":
        print(f"wc_solve: no proven optimum for {model}: {outcome.reason}", file=sys.stderr)
        return EXIT_UNDECIDED
    try:
        write_atomically(out, solution_text(arguments.solver, arguments.seed, arguments.limit, outcome))
    except OSError as error:
        print(f"wc_solve: cannot write {out}: {error}", file=sys.stderr)
        return EXIT_CANNOT_RUN
    return EXIT_OPTIMAL


if __name__ == "__main__":
    sys.exit(main())
