import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "results" / "values.csv"


NETLISTS = ROOT / "tests" / "cases" / "results" / "netlists"


def table(path, netlists=NETLISTS):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "results.py"), str(path), str(netlists)],
                          capture_output=True, text=True)


def test_extracted_and_schematic_cells_are_named():
    done = table(CASE)
    assert done.returncode == 0, done.stderr
    assert "with lna_core extracted and lna_coil, lna_coil_tap from the SPICE netlist" in done.stdout


def test_corners_land_in_their_columns():
    done = table(CASE)
    assert done.returncode == 0, done.stderr
    assert "| s21 | dB | 14.34 |  | 12.25 |  |  |" in done.stdout
    assert "| k_ground (kground=0.3 lground=100p) |  | 1.917 |  |  | 1.816 |  |" in done.stdout


def test_mismatch_extremes_in_both_orders(tmp_path):
    forward = table(CASE).stdout
    lines = CASE.read_text().splitlines()
    reversed_case = tmp_path / "values.csv"
    reversed_case.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    backward = table(reversed_case).stdout
    for text in (forward, backward):
        assert "| s21_mismatch | dB | tt | 3 | 13.9 | 14.7 |" in text
        assert "| s21_mismatch_slow_hot | dB | slow_hot | 3 | 12.36 | 12.6 |" in text


def test_statistic_keeps_its_corner_and_words():
    done = table(CASE)
    assert done.returncode == 0, done.stderr
    assert "| ic1_sigma | tt | sigma/mean of 30 samples | 0.0246 |" in done.stdout


def test_garbled_and_missing_input_fail(tmp_path):
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\ns21,nowhere,1,dB,schematic\n")
    assert table(garbled).returncode != 0
    for place in ("nowhere sample 1", "tt sample x", "nowhere, sigma/mean of 30 samples"):
        odd = tmp_path / "odd.csv"
        odd.write_text(f"row,where,value,unit,netlist\ns21_mismatch,\"{place}\",1,dB,schematic\n")
        assert table(odd).returncode != 0, place
    unparsed = tmp_path / "unparsed.csv"
    unparsed.write_text("row,where,value,unit,netlist\ns21,tt,fourteen,dB,schematic\n")
    assert table(unparsed).returncode != 0
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    assert table(empty).returncode != 0
    assert table(tmp_path / "absent.csv").returncode != 0


def test_missing_netlists_fail(tmp_path):
    assert table(CASE, tmp_path).returncode != 0
    assert table(CASE, tmp_path / "absent").returncode != 0
