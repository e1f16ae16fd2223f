"""Collection of the model bench's fits into one table."""

import subprocess
import sys
from pathlib import Path

import pytest

from tetgate import model

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typical", "slow", "fast", "slow_fast", "fast_slow")
ROW = "{corner},{supply},60,10,1000,1,1000,1,1000,1,100,1,1,30,0.3,3.1,0.1,2,1.5,0.25,0.2"


def run_folder(tmp_path, header=None, rows=3, skip=None):
    for corner in CORNERS:
        if corner == skip:
            continue
        folder = tmp_path / "run" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        lines = [header or ",".join(model.table_fields())]
        lines += [ROW.format(corner=corner, supply=supply) for supply in (0.56, 0.64, 0.72)[:rows]]
        (folder / "model_fits.csv").write_text("\n".join(lines) + "\n")
    return tmp_path / "run"


def collect(tmp_path, run, name="a test run"):
    output = tmp_path / "model_fits.csv"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "model_table.py"), str(run), str(output), name],
                            capture_output=True, text=True)
    return result, output


def test_table_of_every_corner(tmp_path):
    result, output = collect(tmp_path, run_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert model.fits_run(output) == "a test run"
    corners = model.load_fits(output)
    assert list(corners) == list(CORNERS)
    assert corners["slow"].supplies[0].window == model.ReadWindow(1.5, 0.25, 0.2)


@pytest.mark.parametrize("folder", [
    {"skip": "fast_slow"},
    {"rows": 2},
    {"header": "corner,supply_v,hold_mean,hold_sigma,write_mean,write_sigma"}])
def test_table_refuses_a_missing_or_old_run(tmp_path, folder):
    output = tmp_path / "model_fits.csv"
    output.write_text("old table\n")
    result, output = collect(tmp_path, run_folder(tmp_path, **folder))
    assert result.returncode != 0
    assert "model_table:" in result.stderr
    assert output.read_text() == "old table\n"


def test_table_needs_the_run_named(tmp_path):
    result, _ = collect(tmp_path, run_folder(tmp_path), name=" ")
    assert result.returncode != 0 and "name the run" in result.stderr
