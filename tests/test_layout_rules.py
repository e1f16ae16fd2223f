# Layout rule measurements
import math
import pathlib
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402
import tile  # noqa: E402

ACTIV, CONT, PSD, NWELL, METAL1, METAL2 = (1, 0), (6, 0), (14, 0), (31, 0), (8, 0), (10, 0)


def write(path, shapes):
    """A GDS with one top cell holding rectangles given as (layer, x0, y0, x1, y1)."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("case")
    for (layer, datatype), x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def substrate_tie(x0, y0, x1, y1):
    middle_x, middle_y = (x0 + x1) / 2, (y0 + y1) / 2
    return [(ACTIV, x0, y0, x1, y1), (PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1),
            (CONT, middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)]


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "layout/rules.py"), str(path)], capture_output=True, text=True)


# Latch-up tie distance

def test_latchup_distance_to_the_far_corner(tmp_path):
    # N+ at x 0..1, tie at x -2..-1.7 over the same height: the far edge is 2.7 um away
    gds = write(tmp_path / "latchup.gds", [(ACTIV, 0, 0, 1, 1)] + substrate_tie(-2, 0, -1.7, 1))
    distance = rules.latchup_distance(rules.read(gds)[1])
    print(f"latch-up distance {distance:.3f} um, expected 2.7")
    assert distance == pytest.approx(2.7, abs=0.01)


def test_latchup_distance_diagonal(tmp_path):
    # Tie below the left corner: the far corner (4, 3) is nearest to the tie's corner (0, -1)
    gds = write(tmp_path / "diagonal.gds", [(ACTIV, 0, 0, 4, 3)] + substrate_tie(-0.3, -1.3, 0, -1))
    distance = rules.latchup_distance(rules.read(gds)[1])
    expected = math.hypot(4 - 0, 3 + 1)
    print(f"latch-up distance {distance:.3f} um, expected {expected:.3f}")
    assert distance == pytest.approx(expected, abs=0.01)


def test_latchup_ignores_ties_in_nwell_and_without_contact(tmp_path):
    shapes = [(ACTIV, 0, 0, 1, 1)] + substrate_tie(-2, 0, -1.7, 1) + [(NWELL, -2.5, -0.5, -1.2, 1.5)]
    shapes += [(ACTIV, 2, 0, 2.3, 1), (PSD, 1.9, -0.1, 2.4, 1.1)]
    distance = rules.latchup_distance(rules.read(write(tmp_path / "untied.gds", shapes))[1])
    print(f"latch-up distance with no usable tie: {distance}")
    assert math.isinf(distance)


def test_latchup_beyond_limit_fails(tmp_path):
    gds = write(tmp_path / "far.gds", [(ACTIV, 0, 0, 1, 1)] + substrate_tie(-25, 0, -24.7, 1))
    result = run(gds)
    print(result.stdout)
    assert result.returncode == 1
    assert "25.70 um" in result.stdout and "FAIL" in result.stdout


# Space beside wide lines

def test_metal1_wide_space_measured(tmp_path):
    # A 0.4 um rail with a 0.16 um line 0.20 um above it over 2 um
    gds = write(tmp_path / "m1.gds", [(METAL1, 0, 0, 5, 0.4), (METAL1, 1, 0.6, 3, 0.76)])
    space = rules.wide_space(rules.read(gds)[1][METAL1], 0.30, 1.0)
    print(f"Metal1 wide space {space:.3f} um, expected 0.200")
    assert space == pytest.approx(0.20, abs=0.001)
    result = run(gds)
    print(result.stdout)
    assert result.returncode == 1 and "0.200 um, limit 0.22 um: FAIL" in result.stdout


def test_metal1_short_run_and_narrow_lines_are_exempt(tmp_path):
    # 0.8 um of run beside the rail, and two 0.3 um lines 0.2 um apart
    gds = write(tmp_path / "exempt.gds", [(METAL1, 0, 0, 5, 0.4), (METAL1, 1, 0.6, 1.8, 0.76),
                                          (METAL1, 10, 0, 15, 0.3), (METAL1, 10, 0.5, 15, 0.8)])
    shapes = rules.read(gds)[1][METAL1]
    print(f"space with a short run: {rules.wide_space(shapes, 0.30, 1.0)}")
    assert math.isinf(rules.wide_space(shapes, 0.30, 1.0))
    assert run(gds).returncode == 0


def test_metal2_wide_space_and_ten_micron_rule(tmp_path):
    # A 12 um plate 0.5 um from a 0.2 um line over 11 um, and a 0.5 um line 0.45 um from it
    gds = write(tmp_path / "m2.gds", [(METAL2, 0, 0, 12, 12), (METAL2, 0.5, 12.5, 11.5, 12.7),
                                      (METAL2, 12.45, 0, 12.95, 3)])
    shapes = rules.read(gds)[1][METAL2]
    wide, plate = rules.wide_space(shapes, 0.39, 1.0), rules.wide_space(shapes, 10.0, 10.0)
    print(f"Metal2 spaces: {wide:.3f} um beside wide lines, {plate:.3f} um beside the plate")
    assert wide == pytest.approx(0.45, abs=0.001)
    assert plate == pytest.approx(0.50, abs=0.001)
    result = run(gds)
    print(result.stdout)
    assert result.returncode == 1 and "0.500 um, limit 0.6 um: FAIL" in result.stdout


# Missing and broken files

def test_missing_gds_fails_clearly(tmp_path):
    result = run(tmp_path / "absent.gds")
    print(result.stderr)
    assert result.returncode == 2 and "does not exist" in result.stderr


def test_garbled_gds_fails_clearly(tmp_path):
    broken = tmp_path / "broken.gds"
    broken.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 8)
    result = run(broken)
    print(result.stderr)
    assert result.returncode == 2 and "not a readable GDS file" in result.stderr


def test_truncated_gds_fails_clearly(tmp_path):
    whole = write(tmp_path / "whole.gds", [(METAL1, 0, 0, 5, 0.4)])
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[:120])
    result = run(cut)
    print(result.stderr)
    assert result.returncode == 2 and "rules: error:" in result.stderr


# The drawn tile

def test_tile_meets_both_rules(tmp_path):
    gds = tmp_path / "tetgate_tile.gds"
    assert tile.main(["tile.py", str(gds)]) == 0
    lines, passed = rules.measure(gds)
    print("\n".join(lines))
    assert passed
    distance = rules.latchup_distance(rules.read(gds)[1])
    assert 1.0 < distance < 2.0
