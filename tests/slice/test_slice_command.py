"""The weft slice and weft block commands: what they write from the committed views, and their refusals."""

import subprocess

SLICES = ["slices/wc_slice_true.slice", "slices/wc_slice_complement.slice", "slices/wc_slice_driver.slice"]
# The committed leaf views, which exist before any build
VIEWS = ["cells", "mag", "lef"]


def weft(root, *args):
    return subprocess.run([str(root / "build/bin/weft"), *args], cwd=root, capture_output=True, text=True)


def test_slice_writes_layout_and_netlist(root, tmp_path):
    for name in ("wc_slice_true.mag", "wc_slice_true.cdl"):
        result = weft(root, "slice", SLICES[0], *VIEWS, str(tmp_path / name))
        assert result.returncode == 0, result.stderr
    assert (tmp_path / "wc_slice_true.mag").read_text() == (root / "mag/wc_slice_true.mag").read_text()
    assert (tmp_path / "wc_slice_true.cdl").read_text() == (root / "cdl/wc_slice_true.cdl").read_text()


def test_block_writes_layout_and_netlist(root, tmp_path):
    for name in ("wc_carry8.mag", "wc_carry8.cdl"):
        result = weft(root, "block", "wc_carry8", "le/carry_path.txt", "8", *VIEWS, str(tmp_path / name), *SLICES)
        assert result.returncode == 0, result.stderr
    assert (tmp_path / "wc_carry8.mag").read_text() == (root / "mag/wc_carry8.mag").read_text()
    assert (tmp_path / "wc_carry8.cdl").read_text() == (root / "cdl/wc_carry8.cdl").read_text()


def test_bits_from_one_to_the_path(root, tmp_path):
    out = str(tmp_path / "block.cdl")
    # One bit and no driver: a single true slice leaves CO complemented
    one = weft(root, "block", "one", "le/carry_path.txt", "1", *VIEWS, out, SLICES[0])
    assert one.returncode == 1 and "CO leaves complemented after 1 inversions" in one.stderr
    two = weft(root, "block", "two", "le/carry_path.txt", "2", *VIEWS, out, *SLICES[:2])
    assert two.returncode == 0, two.stderr
    for bits, message in (("0", "bits '0' is not a whole number from 1 to 64"),
                          ("65", "bits '65' is not a whole number from 1 to 64"),
                          ("x", "bits 'x' is not a whole number"),
                          ("9", "9 bits asked of a path of 8")):
        result = weft(root, "block", "b", "le/carry_path.txt", bits, *VIEWS, out, *SLICES)
        assert result.returncode == 1 and message in result.stderr, (bits, result.stderr)


def test_missing_and_garbled_inputs_fail(root, tmp_path):
    wrong_end = weft(root, "slice", SLICES[0], *VIEWS, str(tmp_path / "slice.gds"))
    assert wrong_end.returncode == 1 and "ends in neither .mag nor .cdl" in wrong_end.stderr
    missing = weft(root, "slice", "slices/no_such.slice", *VIEWS, str(tmp_path / "s.mag"))
    assert missing.returncode == 1 and "slices/no_such.slice:0: cannot read the file" in missing.stderr
    no_leaf = weft(root, "slice", SLICES[0], "cells", "mag", str(tmp_path), str(tmp_path / "s.mag"))
    assert no_leaf.returncode == 1 and "wc_cmux_tg.lef:0: cannot read the file" in no_leaf.stderr
    garbled_lef = tmp_path / "lef"
    garbled_lef.mkdir()
    for lef in (root / "lef").glob("wc_*.lef"):
        (garbled_lef / lef.name).write_text(lef.read_text().replace("RECT 0.375 2.045 0.545 2.375 ;", "RECT 0.375 2.045 ;", 1))
    garbled = weft(root, "slice", SLICES[0], "cells", "mag", str(garbled_lef), str(tmp_path / "s.mag"))
    assert garbled.returncode == 1 and "garbled RECT line" in garbled.stderr
    no_slices = weft(root, "block", "b", "le/carry_path.txt", "8", *VIEWS, str(tmp_path / "b.mag"))
    assert no_slices.returncode != 0
    assert not (tmp_path / "s.mag").exists() and not (tmp_path / "b.mag").exists()
