"""Shared helpers for the meas tests: ngspice runs, the CLI and small raw files."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "meas"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def run_ngspice(deck, folder, arguments=()):
    """Run a deck from tests/cases/meas in batch mode inside folder, on one thread."""
    folder = Path(folder)
    shutil.copy(CASES / deck, folder / deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", *arguments, deck], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {deck}:\n{log}")
    return folder


def run_meas(*args):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "meas", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=environment, timeout=60)


def figures(result):
    """The name = number lines of a CLI run that must have succeeded, as a dict."""
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        assert match, f"unexpected output line '{line}'"
        values[match.group(1)] = float(match.group(2))
    return values


def assert_fails(result):
    assert result.returncode != 0
    assert result.stderr.strip()
    assert " = " not in result.stdout


def write_ascii_raw(path, plots, title="meas test"):
    """Write plots, each (plotname, {vector: array}), as an ngspice ASCII raw file."""
    lines = []
    for name, vectors in plots:
        columns = [np.asarray(values) for values in vectors.values()]
        complex_plot = any(np.iscomplexobj(column) for column in columns)
        lines += [f"Title: {title}", "Date: none", f"Plotname: {name}",
                  f"Flags: {'complex' if complex_plot else 'real'}",
                  f"No. Variables: {len(columns)}", f"No. Points: {len(columns[0])}",
                  "Variables:"]
        for index, vector in enumerate(vectors):
            lines.append(f"\t{index}\t{vector}\tnotype")
        lines.append("Values:")
        for point in range(len(columns[0])):
            for index, column in enumerate(columns):
                value = column[point]
                text = f"{value.real:.15e},{value.imag:.15e}" if complex_plot else f"{value:.15e}"
                lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
            lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")
    return path
