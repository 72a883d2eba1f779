#!/usr/bin/env python3
"""Solve one weft-carry placement model and write its solution file.

The same integer model comes as SMT-LIB2 for z3 or as CPLEX LP for OR-Tools CP-SAT.
Each run uses a fixed seed, one thread and a count limit, never a time limit, and the
solution file is written only for a proven optimum.

Exit codes: 0 proven optimal; 2 infeasible; 3 unknown, limit reached, optimum not
proven, or a model or answer the runner cannot read; 4 solver cannot be run, model
file missing, or usage error.
"""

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
from fractions import Fraction
from pathlib import Path

EXIT_OPTIMAL = 0
EXIT_INFEASIBLE = 2
EXIT_UNDECIDED = 3
EXIT_CANNOT_RUN = 4

# Default limits per solver. z3 counts rlimit units, CP-SAT counts conflicts.
DEFAULT_LIMITS = {"z3": 50_000_000, "ortools": 2_000_000}

# z3 reads rlimit and its seeds as 32-bit unsigned values, CP-SAT its seed as int32.
MAX_LIMIT = 2**32 - 1
MAX_SEED = 2**31 - 1

INTEGER_TOLERANCE = 1e-6


class CannotRun(Exception):
    """The solver or the model file cannot be used at all (exit 4)."""


class Unreadable(Exception):
    """A model or solver answer the runner cannot read (exit 3)."""


@dataclasses.dataclass
class Outcome:
    status: str  # optimal, infeasible, unknown or unreadable
    reason: str = ""
    objective: int | None = None
    values: dict[str, int] = dataclasses.field(default_factory=dict)
    work: str = ""


# ---------------------------------------------------------------- z3 ----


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


def smt_model_variables(model_text: str) -> list[str]:
    """Return the Int constants of the model, checking that get-value lists them all."""
    declared: list[str] = []
    requested: list[str] | None = None
    for command in parse_sexpressions(model_text):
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

    # Objective must be one exact value
    objectives = items[1]
    if not (isinstance(objectives, list) and len(objectives) == 2 and objectives[0] == "objectives"):
        raise Unreadable(f"z3 objectives reply has an unexpected form: {objectives!r}"[:300])
    entry = objectives[1]
    if not (isinstance(entry, list) and len(entry) == 2):
        raise Unreadable(f"z3 objectives entry has an unexpected form: {entry!r}"[:300])
    objective = smt_integer(entry[1])
    if objective is None:
        return Outcome("unknown", f"z3 objective is a bound, not a value: {entry[1]!r}"[:300], work=work)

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
        raise Unreadable(f"z3 values do not match the model variables (missing {missing[:5]})")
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
        variables = smt_model_variables(read_model_text(model))
    except Unreadable as error:
        raise Unreadable(f"SMT-LIB model: {error}") from error
    command = z3_command(find_z3(), model, seed, limit)
    try:
        completed = subprocess.run(command, capture_output=True, text=True, check=False)
    except OSError as error:
        raise CannotRun(f"cannot start z3: {error}") from error
    if completed.returncode < 0:
        raise Unreadable(f"z3 stopped by signal {-completed.returncode}: {completed.stderr.strip()[:300]}")
    if completed.stderr.strip():
        raise Unreadable(f"z3 wrote to stderr (exit {completed.returncode}): {completed.stderr.strip()[:300]}")
    try:
        outcome = read_z3_answer(completed.stdout, variables, limit)
    except Unreadable as error:
        raise Unreadable(f"z3 answer: {error}") from error
    # z3 exits 1 after unsat because the final get-value has no model to show.
    accepted = {"optimal": (0,), "infeasible": (0, 1)}.get(outcome.status)
    if accepted is not None and completed.returncode not in accepted:
        return Outcome("unknown", f"z3 exit code {completed.returncode} after {outcome.status} answer", work=outcome.work)
    return outcome


# ---------------------------------------------------------- OR-Tools ----


@dataclasses.dataclass
class LinearModel:
    """An integer linear model read from a CPLEX LP file, minimised."""

    objective: dict[str, int]
    constraints: list[tuple[str, dict[str, int], str, int]]
    lower: dict[str, int | None]
    upper: dict[str, int | None]
    integers: set[str]
    binaries: set[str]
    names: list[str]  # every variable, in order of first appearance


LP_SECTIONS = {
    "minimize": "objective", "minimise": "objective", "minimum": "objective", "min": "objective",
    "subject to": "constraints", "such that": "constraints", "st": "constraints", "s.t.": "constraints",
    "bounds": "bounds", "bound": "bounds",
    "general": "general", "generals": "general", "gen": "general",
    "binary": "binary", "binaries": "binary", "bin": "binary",
    "end": "end",
}
LP_TOKEN = re.compile(
    r"\s+|(?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)|(?P<name>[A-Za-z_][A-Za-z0-9_.]*)"
    r"|(?P<operator><=|>=|=<|=>|<|>|=|\+|-|:)"
)
SENSES = {"<=": "<=", "=<": "<=", "<": "<=", ">=": ">=", "=>": ">=", ">": ">=", "=": "="}
INFINITY_WORDS = {"inf", "infinity"}


def lp_tokens(line: str, line_number: int) -> list[tuple[str, str, int]]:
    tokens = []
    position = 0
    while position < len(line):
        match = LP_TOKEN.match(line, position)
        if match is None:
            raise Unreadable(f"LP line {line_number}: cannot read {line[position:position + 20]!r}")
        position = match.end()
        if match.lastgroup:
            tokens.append((match.lastgroup, match.group(), line_number))
    return tokens


def lp_integer(text: str, line_number: int) -> int:
    value = Fraction(text)
    if value.denominator != 1:
        raise Unreadable(f"LP line {line_number}: {text} is not an integer; the runner reads integer data only")
    return int(value)


class LpTokenStream:
    def __init__(self, tokens: list[tuple[str, str, int]]):
        self.tokens = tokens
        self.index = 0

    def peek(self, offset: int = 0) -> tuple[str, str, int] | None:
        index = self.index + offset
        return self.tokens[index] if index < len(self.tokens) else None

    def take(self) -> tuple[str, str, int]:
        token = self.peek()
        if token is None:
            last = self.tokens[-1][2] if self.tokens else 0
            raise Unreadable(f"LP section ends early after line {last}")
        self.index += 1
        return token

    def label(self) -> str:
        first, second = self.peek(), self.peek(1)
        if first and second and first[0] == "name" and second[1] == ":":
            self.index += 2
            return first[1]
        return ""

    def expression(self) -> dict[str, int]:
        """Read terms such as '3 x - y + 2 z' up to a sense operator or the end."""
        terms: dict[str, int] = {}
        while True:
            token = self.peek()
            if token is None or token[1] in SENSES:
                break
            sign = 1
            if token[1] in ("+", "-"):
                sign = -1 if token[1] == "-" else 1
                self.take()
            elif terms:
                raise Unreadable(f"LP line {token[2]}: expected + or - before {token[1]!r}")
            kind, text, line_number = self.take()
            coefficient = 1
            if kind == "number":
                coefficient = lp_integer(text, line_number)
                following = self.peek()
                if following is None or following[0] != "name":
                    raise Unreadable(f"LP line {line_number}: expected a variable name after {text}")
                kind, text, line_number = self.take()
            if kind != "name":
                raise Unreadable(f"LP line {line_number}: expected a variable name, found {text!r}")
            terms[text] = terms.get(text, 0) + sign * coefficient
        if not terms:
            token = self.peek()
            raise Unreadable(f"LP line {token[2] if token else '?'}: empty expression")
        return terms


def read_lp_model(text: str) -> LinearModel:
    """Read the CPLEX LP subset that the generator writes, rejecting anything else."""
    sections: dict[str, list[tuple[str, str, int]]] = {}
    order: list[str] = []
    current = None
    ended = False
    for line_number, raw_line in enumerate(text.splitlines(), start=1):
        line = raw_line.split("\\", 1)[0].strip()
        if not line:
            continue
        if ended:
            raise Unreadable(f"LP line {line_number}: text after End")
        keyword = " ".join(line.lower().split())
        if keyword in ("maximize", "maximise", "maximum", "max"):
            raise Unreadable(f"LP line {line_number}: the runner solves minimisation models only")
        if keyword in LP_SECTIONS:
            current = LP_SECTIONS[keyword]
            if current == "end":
                ended = True
                continue
            if current in sections:
                raise Unreadable(f"LP line {line_number}: section {raw_line.strip()!r} appears twice")
            sections[current] = []
            order.append(current)
            continue
        if current is None:
            raise Unreadable(f"LP line {line_number}: text before the Minimize section")
        sections[current].append((line_number, line))
    if not ended:
        raise Unreadable("LP file has no End line")
    if not order or order[0] != "objective":
        raise Unreadable("LP file must start with a Minimize section")

    names: dict[str, None] = {}

    def note(terms):
        for name in terms:
            names.setdefault(name, None)
        return terms

    def stream(section: str) -> LpTokenStream:
        tokens = []
        for line_number, line in sections.get(section, []):
            tokens.extend(lp_tokens(line, line_number))
        return LpTokenStream(tokens)

    # Objective
    objective_stream = stream("objective")
    objective_stream.label()
    objective = note(objective_stream.expression())
    if objective_stream.peek() is not None:
        raise Unreadable(f"LP line {objective_stream.peek()[2]}: unexpected {objective_stream.peek()[1]!r} in objective")

    # Constraints
    constraints = []
    constraint_stream = stream("constraints")
    while constraint_stream.peek() is not None:
        label = constraint_stream.label()
        terms = note(constraint_stream.expression())
        kind, sense, line_number = constraint_stream.take()
        if sense not in SENSES or kind != "operator":
            raise Unreadable(f"LP line {line_number}: expected a comparison, found {sense!r}")
        sign = 1
        if constraint_stream.peek() and constraint_stream.peek()[1] in ("+", "-"):
            sign = -1 if constraint_stream.take()[1] == "-" else 1
        kind, text, line_number = constraint_stream.take()
        if kind != "number":
            raise Unreadable(f"LP line {line_number}: right-hand side must be a number, found {text!r}")
        constraints.append((label or f"row{len(constraints) + 1}", terms, SENSES[sense], sign * lp_integer(text, line_number)))

    # Bounds
    lower: dict[str, int | None] = {}
    upper: dict[str, int | None] = {}
    for line_number, line in sections.get("bounds", []):
        bounded = apply_bound_line(lp_tokens(line, line_number), line_number, lower, upper)
        if bounded:
            names.setdefault(bounded, None)

    # Integer declarations
    declared = {}
    for section in ("general", "binary"):
        declared[section] = set()
        for kind, text, line_number in stream(section).tokens:
            if kind != "name":
                raise Unreadable(f"LP line {line_number}: expected a variable name, found {text!r}")
            declared[section].add(text)
            names.setdefault(text, None)
    return LinearModel(
        objective, constraints, lower, upper, declared["general"] | declared["binary"], declared["binary"], list(names)
    )


def lp_bound_value(token: tuple[str, str, int], sign: int) -> int | None:
    kind, text, line_number = token
    if kind == "name" and text.lower() in INFINITY_WORDS:
        return None
    if kind != "number":
        raise Unreadable(f"LP line {line_number}: expected a bound value, found {text!r}")
    return sign * lp_integer(text, line_number)


def apply_bound_line(tokens, line_number: int, lower: dict, upper: dict) -> str | None:
    """Apply one bound line such as 'l <= x <= u', 'x <= u', 'x = v' or 'x free'; return the name."""
    stream = LpTokenStream(tokens)

    def signed_value():
        sign = 1
        if stream.peek() and stream.peek()[1] in ("+", "-"):
            sign = -1 if stream.take()[1] == "-" else 1
        return lp_bound_value(stream.take(), sign)

    def store(name, sense, value, value_on_left):
        if value_on_left:
            sense = {"<=": ">=", ">=": "<=", "=": "="}[sense]
        if sense in ("<=", "="):
            upper[name] = value
        if sense in (">=", "="):
            lower[name] = value

    first = stream.peek()
    if first is None:
        return None
    if first[0] == "name" and first[1].lower() not in INFINITY_WORDS:
        name = stream.take()[1]
        if stream.peek() and stream.peek()[1].lower() == "free":
            stream.take()
            lower[name], upper[name] = None, None
        else:
            sense = SENSES.get(stream.take()[1])
            if sense is None:
                raise Unreadable(f"LP line {line_number}: cannot read bound")
            store(name, sense, signed_value(), False)
    else:
        value = signed_value()
        sense = SENSES.get(stream.take()[1])
        kind, name, _ = stream.take()
        if sense is None or kind != "name":
            raise Unreadable(f"LP line {line_number}: cannot read bound")
        store(name, sense, value, True)
        if stream.peek() is not None:
            second_sense = SENSES.get(stream.take()[1])
            if second_sense is None or second_sense != sense:
                raise Unreadable(f"LP line {line_number}: cannot read bound")
            store(name, sense, signed_value(), False)
    if stream.peek() is not None:
        raise Unreadable(f"LP line {line_number}: unexpected {stream.peek()[1]!r} in bound")
    return name


def integer_domains(model: LinearModel) -> dict[str, tuple[int, int]]:
    """Return finite (low, high) for each variable; CP-SAT needs integer, bounded variables."""
    domains = {}
    for name in model.names:
        if name not in model.integers:
            raise Unreadable(f"LP variable {name} is continuous; the runner solves integer models only")
        low = model.lower.get(name, 0)
        high = model.upper.get(name)
        if name in model.binaries:
            low = 0 if low is None else max(low, 0)
            high = 1 if high is None else min(high, 1)
        if low is None or high is None:
            raise Unreadable(f"LP variable {name} has no finite bounds; the runner needs both")
        domains[name] = (low, high)
    return domains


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
    return Outcome("optimal", "", whole_number(objective, "the objective"), checked, work)


def whole_number(value: float, what: str) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise Unreadable(f"value of {what} is not a finite number: {value!r}")
    nearest = round(value)
    if abs(value - nearest) > INTEGER_TOLERANCE:
        raise Unreadable(f"value of {what} is {value!r}, not an integer")
    return int(nearest)


def solve_with_cpsat(model_path: Path, seed: int, limit: int) -> Outcome:
    model = read_lp_model(read_model_text(model_path))
    domains = integer_domains(model)
    try:
        from ortools.sat.python import cp_model
    except ImportError as error:
        raise CannotRun(f"ortools is not importable ({error}); install ortools==9.15.6755") from error

    # Build the CP-SAT model
    cp = cp_model.CpModel()
    variables = {name: cp.new_int_var(low, high, name) for name, (low, high) in domains.items()}
    for label, terms, sense, right_side in model.constraints:
        expression = sum(coefficient * variables[name] for name, coefficient in terms.items())
        if sense == "<=":
            cp.add(expression <= right_side).with_name(label)
        elif sense == ">=":
            cp.add(expression >= right_side).with_name(label)
        else:
            cp.add(expression == right_side).with_name(label)
    cp.minimize(sum(coefficient * variables[name] for name, coefficient in model.objective.items()))
    problem = cp.validate()
    if problem:
        raise Unreadable(f"CP-SAT rejects the model: {problem}")

    # Solve with one worker, a fixed seed and a conflict limit
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_number_of_conflicts = limit
    status = solver.solve(cp)
    status_name = solver.status_name(status)
    work = f"conflicts {solver.num_conflicts} of {limit}, branches {solver.num_branches}"
    objective = None
    values: dict[str, float] = {}
    if status_name == "OPTIMAL":
        objective = solver.objective_value
        values = {name: solver.value(variable) for name, variable in variables.items()}
    return outcome_from_cpsat(status_name, objective, values, model.names, work)


# ------------------------------------------------------------ common ----


def read_model_text(model: Path) -> str:
    try:
        return model.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise Unreadable(f"model file {model} is not UTF-8 text: {error}") from error
    except OSError as error:
        raise CannotRun(f"cannot read model file {model}: {error}") from error


def solution_text(solver: str, seed: int, limit: int, outcome: Outcome) -> str:
    lines = [
        f"# wc_solve solution: solver {solver}, seed {seed}, limit {limit}",
        "status optimal",
        f"objective {outcome.objective}",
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
    # argparse exits 2 on a usage error, which the build reads as infeasible.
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
        help=f"z3 rlimit (default {DEFAULT_LIMITS['z3']}) or CP-SAT conflicts (default {DEFAULT_LIMITS['ortools']})",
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
    objective = "none" if outcome.objective is None else outcome.objective
    print(
        f"wc_solve: solver {arguments.solver}, model {model}, status {outcome.status}, "
        f"objective {objective}, {outcome.work or 'work unknown'}"
    )
    if outcome.status == "infeasible":
        print(f"wc_solve: model {model} is infeasible ({outcome.reason})", file=sys.stderr)
        return EXIT_INFEASIBLE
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
