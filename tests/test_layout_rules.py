"""Tests of the layout rule script"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "layout_rules.py"


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (layer, datatype), (x1, y1, x2, y2) in shapes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout)
    return result


def nmos_with_tie(distance):
    # N+ active and a contacted P+ substrate tie, the given distance apart
    return [
        ((1, 0), (0, 0, 2, 1)),
        ((1, 0), (2 + distance, 0, 3 + distance, 1)),
        ((14, 0), (1.8 + distance, -0.2, 3.2 + distance, 1.2)),
        ((6, 0), (2.4 + distance, 0.4, 2.56 + distance, 0.56)),
    ]


def clean_shapes():
    return nmos_with_tie(5.0) + [
        # Narrow Metal2 lines at the normal spacing
        ((10, 0), (0, 10, 0.2, 20)),
        ((10, 0), (0.42, 10, 0.62, 20)),
        # Wide Metal2 line with its neighbour at the wide spacing
        ((10, 0), (5, 10, 6, 20)),
        ((10, 0), (6.25, 10, 6.45, 20)),
        # Wide Metal5 plates at 0.6 um
        ((67, 0), (0, 30, 12, 42)),
        ((67, 0), (12.6, 30, 24.6, 42)),
    ]


def test_known_clean_layout_passes(tmp_path):
    result = run(write_gds(tmp_path / "clean.gds", clean_shapes()))
    assert result.returncode == 0
    assert "LU.b violations: 0" in result.stdout
    assert "layout rules: pass" in result.stdout


def test_nplus_far_from_tie_is_caught(tmp_path):
    result = run(write_gds(tmp_path / "far_tie.gds", nmos_with_tie(25.0)))
    assert result.returncode == 1
    assert "LU.b violations: 1" in result.stdout


def test_nplus_in_nwell_needs_no_tie(tmp_path):
    shapes = nmos_with_tie(25.0) + [((31, 0), (-1, -1, 3, 2))]
    result = run(write_gds(tmp_path / "in_well.gds", shapes))
    assert result.returncode == 0


@pytest.mark.parametrize("name, shapes, message", [
    ("metal1", [((8, 0), (0, 0, 0.5, 5)), ((8, 0), (0.7, 0, 0.9, 5))],
     "Metal1 spacing 0.22 um beside lines over 0.3 um, run over 1 um: 1 violations"),
    ("metal2", [((10, 0), (0, 0, 1, 5)), ((10, 0), (1.22, 0, 1.42, 5))],
     "Metal2 spacing 0.24 um beside lines over 0.39 um, run over 1 um: 1 violations"),
    ("metal5", [((67, 0), (0, 0, 12, 12)), ((67, 0), (12.5, 0, 24.5, 12))],
     "Metal5 spacing 0.6 um beside lines over 10 um, run over 10 um: 1 violations"),
    ("topmetal2", [((134, 0), (0, 0, 6, 60)), ((134, 0), (10, 0, 16, 60))],
     "TopMetal2 spacing 5 um beside lines over 5 um, run over 50 um: 1 violations"),
])
def test_wide_metal_spacing_is_caught(tmp_path, name, shapes, message):
    result = run(write_gds(tmp_path / f"{name}.gds", shapes))
    assert result.returncode == 1
    assert message in result.stdout


def test_short_run_beside_wide_line_passes(tmp_path):
    shapes = [((10, 0), (0, 0, 1, 5)), ((10, 0), (1.22, 0, 1.42, 0.8))]
    result = run(write_gds(tmp_path / "short_run.gds", shapes))
    assert result.returncode == 0


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "error" in result.stdout


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = run(path)
    assert result.returncode == 2
