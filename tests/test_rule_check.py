import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rule_check.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, (x0, y0, x1, y1) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def figure(result, name):
    for line in result.stdout.splitlines():
        if line.startswith(name + " worst_um = "):
            return line.split(" = ")[1].split()[0]
    raise AssertionError("no %s figure" % name)


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]


def test_latchup_distance_is_exact(tmp_path):
    # N+ box whose far corner lies 15 um right of the tie and 0 um above it
    shapes = tie(0, 0) + [(ACTIV, (13, 0, 16, 1))]
    result = run(write(tmp_path / "near.gds", shapes))
    assert result.returncode == 0
    assert float(figure(result, "LU.b")) == pytest.approx(15.0, abs=0.06)


def test_latchup_too_far_fails(tmp_path):
    shapes = tie(0, 0) + [(ACTIV, (20, 5, 26, 6))]
    result = run(write(tmp_path / "far.gds", shapes))
    assert result.returncode == 1
    assert float(figure(result, "LU.b")) == pytest.approx((25 ** 2 + 5 ** 2) ** 0.5, abs=0.06)


def test_latchup_ignores_active_in_well_and_pplus_in_well_is_no_tie(tmp_path):
    # far N+ inside NWell is a well tie, not checked; P+ inside NWell is not a substrate tie
    shapes = tie(0, 0) + [(ACTIV, (40, 0, 41, 1)), (NWELL, (39, -1, 42, 2)),
                          (ACTIV, (5, 0, 6, 1)), (ACTIV, (26, 0, 27, 1)), (PSD, (25.9, -0.1, 27.1, 1.1)),
                          (NWELL, (25, -1, 28, 2))]
    result = run(write(tmp_path / "well.gds", shapes))
    assert result.returncode == 0
    assert float(figure(result, "LU.b")) == pytest.approx(5.0, abs=0.06)
    shapes = [(ACTIV, (26, 0, 27, 1)), (PSD, (25.9, -0.1, 27.1, 1.1)), (NWELL, (25, -1, 28, 2)),
              (ACTIV, (5, 0, 6, 1))]
    result = run(write(tmp_path / "no_tie.gds", shapes))
    assert result.returncode == 1
    assert figure(result, "LU.b") == "inf"


def test_wide_metal1_too_close_fails(tmp_path):
    shapes = [(M1, (0, 0, 2, 0.4)), (M1, (0, 0.6, 2, 0.76))]
    result = run(write(tmp_path / "m1.gds", shapes))
    assert result.returncode == 1
    assert float(figure(result, "M1.e")) == pytest.approx(0.20, abs=1e-3)


def test_wide_metal1_clean_cases_pass(tmp_path):
    # far enough, too short a run, or too narrow a line
    for name, shapes in [
        ("space", [(M1, (0, 0, 2, 0.4)), (M1, (0, 0.63, 2, 0.79))]),
        ("run", [(M1, (0, 0, 2, 0.4)), (M1, (0, 0.6, 0.9, 0.76))]),
        ("narrow", [(M1, (0, 0, 2, 0.28)), (M1, (0, 0.48, 2, 0.64))]),
    ]:
        result = run(write(tmp_path / (name + ".gds"), shapes))
        assert result.returncode == 0, name


def test_wide_metal2_needs_more_than_metal1(tmp_path):
    # 0.23 um beside a 0.45 um line passes on Metal1 and fails on Metal2
    shapes = [(M1, (0, 0, 2, 0.45)), (M1, (0, 0.68, 2, 0.84))]
    assert run(write(tmp_path / "on_m1.gds", shapes)).returncode == 0
    shapes = [(M2, (0, 0, 2, 0.45)), (M2, (0, 0.68, 2, 0.88))]
    result = run(write(tmp_path / "on_m2.gds", shapes))
    assert result.returncode == 1
    assert float(figure(result, "M2.e")) == pytest.approx(0.23, abs=1e-3)


def test_very_wide_metal3_needs_0p6(tmp_path):
    shapes = [(M3, (0, 0, 12, 12)), (M3, (0, 12.5, 12, 12.7))]
    result = run(write(tmp_path / "m3.gds", shapes))
    assert result.returncode == 1
    assert float(figure(result, "M3.f")) == pytest.approx(0.5, abs=1e-3)
    shapes = [(M3, (0, 0, 12, 12)), (M3, (0, 12.65, 12, 12.85))]
    assert run(write(tmp_path / "m3_ok.gds", shapes)).returncode == 0


def test_wide_topmetal2_needs_5um(tmp_path):
    shapes = [(TM2, (0, 0, 6, 60)), (TM2, (10, 0, 12, 60))]
    result = run(write(tmp_path / "tm2.gds", shapes))
    assert result.returncode == 1
    assert float(figure(result, "TM2.bR")) == pytest.approx(4.0, abs=1e-3)
    shapes = [(TM2, (0, 0, 6, 60)), (TM2, (11.5, 0, 13.5, 60))]
    assert run(write(tmp_path / "tm2_ok.gds", shapes)).returncode == 0


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "absent.gds").returncode == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a layout" * 7)
    assert run(path).returncode == 2
