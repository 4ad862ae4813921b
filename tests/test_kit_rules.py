import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import kit_rules  # noqa: E402

def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, box in shapes:
        cell.shapes(layout.layer(*kit_rules.LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def tie(x):
    return [("activ", (x, 0, x + 0.6, 0.6)), ("psd", (x - 0.05, -0.05, x + 0.65, 0.65)),
            ("cont", (x + 0.22, 0.22, x + 0.38, 0.38))]


def findings(tmp_path, shapes):
    return kit_rules.check(write(tmp_path / "case.gds", shapes))[1]


# latch-up ties

def test_tie_too_far(tmp_path):
    found = findings(tmp_path, [("activ", (0, 0, 1, 1))] + tie(25))
    assert len(found) == 1 and found[0].startswith("LU.b")


def test_tie_near(tmp_path):
    assert findings(tmp_path, [("activ", (0, 0, 1, 1))] + tie(15)) == []


def test_long_diffusion_partly_out_of_reach(tmp_path):
    found = findings(tmp_path, [("activ", (0, 0, 30, 1))] + tie(-2))
    assert len(found) == 1


def test_nplus_in_well_needs_no_tie(tmp_path):
    assert findings(tmp_path, [("activ", (0, 0, 1, 1)), ("nwell", (-1, -1, 2, 2))]) == []


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = [("activ", (0, 0, 1, 1))] + tie(5)[:2]
    assert len(findings(tmp_path, shapes)) == 1


# wide-metal spacing

def pair(layer, width, narrow, space, run):
    return [(layer, (0, 0, width, run)), (layer, (width + space, 0, width + space + narrow, run))]


def test_metal1_wide_space(tmp_path):
    found = findings(tmp_path, pair("Metal1", 1.0, 0.16, 0.20, 5))
    assert len(found) == 1 and found[0].startswith("Metal1")


def test_metal1_wide_space_met(tmp_path):
    assert findings(tmp_path, pair("Metal1", 1.0, 0.16, 0.22, 5)) == []


def test_metal1_narrow_lines_exempt(tmp_path):
    assert findings(tmp_path, pair("Metal1", 0.3, 0.16, 0.19, 5)) == []


def test_metal1_short_run_exempt(tmp_path):
    assert findings(tmp_path, pair("Metal1", 1.0, 0.16, 0.20, 0.8)) == []


def test_metal3_wide_space(tmp_path):
    found = findings(tmp_path, pair("Metal3", 0.5, 0.2, 0.22, 3))
    assert len(found) == 1 and found[0].startswith("Metal3")
    assert findings(tmp_path, pair("Metal3", 0.5, 0.2, 0.24, 3)) == []


def test_metal4_very_wide_space(tmp_path):
    found = findings(tmp_path, pair("Metal4", 12, 0.3, 0.5, 12))
    assert len(found) == 1 and "0.6 um" in found[0]
    assert findings(tmp_path, pair("Metal4", 12, 0.3, 0.6, 12)) == []


def test_metal4_very_wide_short_run(tmp_path):
    assert findings(tmp_path, pair("Metal4", 12, 0.3, 0.5, 9)) == []


def test_topmetal2_wide_space(tmp_path):
    found = findings(tmp_path, pair("TopMetal2", 6, 2, 4, 60))
    assert len(found) == 1 and found[0].startswith("TopMetal2")
    assert findings(tmp_path, pair("TopMetal2", 6, 2, 5, 60)) == []
    assert findings(tmp_path, pair("TopMetal2", 6, 2, 4, 40)) == []


# command line

def test_exit_codes(tmp_path, capsys):
    bad = write(tmp_path / "bad.gds", pair("Metal2", 1.0, 0.2, 0.2, 4))
    good = write(tmp_path / "good.gds", pair("Metal2", 1.0, 0.2, 0.3, 4))
    assert kit_rules.main([good]) == 0
    assert kit_rules.main([bad]) == 1
    assert kit_rules.main([good, bad]) == 1
    assert "Metal2 wide space" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    assert kit_rules.main([str(tmp_path / "absent.gds")]) == 1


def test_garbled_file_fails(tmp_path):
    # written here, so that no file named .gds is kept in the project
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"GDSII? no, a text file that only pretends to be one\n")
    assert kit_rules.main([str(garbled)]) == 1


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        kit_rules.check(str(tmp_path / "absent.gds"))
