"""The chain bench against the logical-effort module, and the bench's two commands.

make test runs the bench first (make bench), so its figures in build/bench/chain are those of this tree.
"""

import subprocess

import pytest

# The module's figure for k = 1 must lie within this fraction of the bench's mean
TOLERANCE = 0.25

# The specification's limits file, whose corners the bench reads
LIMITS = "signoff/carry.limits.toml"


def weft(root, *args):
    return subprocess.run([str(root / "build/bin/weft"), *args], cwd=root, capture_output=True, text=True)


def figures(path):
    """The "name = number" lines of a bench summary."""
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        name, equals, value = line.partition(" = ")
        assert equals, f"{path}: unparsed line {line!r}"
        assert name not in values, f"{path}: {name} given twice"
        values[name] = float(value)
    return values


def sizing(path):
    """The pick and every candidate's total of the module's carry path file."""
    pick, totals = None, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["restoring_interval"]:
            pick = int(words[1])
        elif words[:1] == ["candidate"]:
            totals[int(words[1])] = float(words[words.index("total_ps") + 1])
    assert pick is not None and totals, f"{path} holds no pick or no candidates"
    return pick, totals


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_module_pick_is_the_bench_best(root, corner):
    pick, _ = sizing(root / "build/le/carry_path.txt")
    bench = figures(root / f"build/bench/chain/{corner}.txt")
    for k in (1, 2, 3, 4):
        assert bench[f"k{k}_mean_ps"] > 0
    assert bench["best_k"] == pick


@pytest.mark.xfail(
    strict=True,
    reason="listed miss: the module's delays rest on step-input resistances, and the chain bench's mean "
    "at tt is about twice the module's total (signoff/pending brief:module:le_fit)",
)
def test_module_total_near_the_bench(root):
    _, totals = sizing(root / "build/le/carry_path.txt")
    mean = figures(root / "build/bench/chain/tt.txt")["k1_mean_ps"]
    assert abs(totals[1] - mean) <= TOLERANCE * mean, f"module {totals[1]} ps against the bench's {mean} ps"


@pytest.mark.parametrize(
    "k, message",
    [
        ("0", "k = 0 is outside 1 to 8 for 8 bits"),
        ("9", "k = 9 is outside 1 to 8 for 8 bits"),
        ("x", "k = 'x' is not a whole number"),
        ("", "k = '' is not a whole number"),
    ],
)
def test_deck_refuses_a_bad_k(root, tmp_path, k, message):
    deck = tmp_path / "chain.sp"
    result = weft(root, "chain-deck", "le/carry.params", k, LIMITS, "tt", str(deck))
    assert result.returncode == 1
    assert message in result.stderr
    assert not deck.exists()


@pytest.mark.parametrize(
    "limits, corner, message",
    [
        ("tests/cases/bench/no_such.toml", "tt", "no_such.toml:0: cannot open the limits file"),
        (LIMITS, "ff", "carry.limits.toml:0: no corner 'ff'; its corners are tt, ss"),
    ],
)
def test_deck_refuses_a_corner_it_cannot_read(root, tmp_path, limits, corner, message):
    deck = tmp_path / "chain.sp"
    result = weft(root, "chain-deck", "le/carry.params", "1", limits, corner, str(deck))
    assert result.returncode == 1
    assert message in result.stderr
    assert not deck.exists()


def test_deck_takes_the_corner_from_the_limits_file(root, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "cold"\nprocess = "ff"\nvdd = 1.95\ntemp = -40\n')
    deck = tmp_path / "chain.sp"
    result = weft(root, "chain-deck", "le/carry.params", "1", str(limits), "cold", str(deck))
    assert result.returncode == 0, result.stderr
    text = deck.read_text()
    assert "sky130.lib.spice ff\n" in text
    assert ".temp -40\n" in text
    assert ".param vdd=1.95\n" in text


def test_read_refuses_a_missing_measurement(root, tmp_path):
    log = tmp_path / "chain.out"
    text = (root / "tests/cases/bench/chain_k1.out").read_text()
    log.write_text(text.replace("k1_fall_ps = 661.229\n", ""))
    out = tmp_path / "tt.txt"
    result = weft(root, "chain-read", str(out), str(log))
    assert result.returncode == 1
    assert "chain.out:0: no k1_fall_ps" in result.stderr
    assert not out.exists()


def test_read_writes_the_figures(root, tmp_path):
    out = tmp_path / "tt.txt"
    result = weft(root, "chain-read", str(out), "tests/cases/bench/chain_k1.out")
    assert result.returncode == 0, result.stderr
    assert figures(out) == {"k1_rise_ps": 668.69, "k1_fall_ps": 661.23, "k1_mean_ps": 664.96, "best_k": 1}
