#!/usr/bin/env python3
"""Ic1 and S21 over mismatch with one kit device drawn at a time (make mismatch-shares)."""

import argparse
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.raw import finite_number  # noqa: E402

COPIED = ["signoff", "ip", "benches", "meas"]
NETLIST_SUFFIXES = (".spice", ".sp")
FIGURES = ["ic1_ma", "s21_db"]
FLOAT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# signoff prints min and max to 5 digits and sigma to 3
PRINTED_EXTREME_TOLERANCE = 1e-4
PRINTED_SIGMA_TOLERANCE = 5e-3


class ShareError(Exception):
    pass


# kit devices

def kit_devices(models):
    """Names of the kit's subcircuits that take mm_ok, read from its mismatch libraries."""
    libraries = sorted(Path(models).glob("*_mismatch.lib"))
    if not libraries:
        raise ShareError(f"no mismatch libraries in {models}")
    names, current = set(), None
    for library in libraries:
        for line in library.read_text(errors="replace").splitlines():
            opening = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
            if opening:
                current = opening.group(1)
            elif re.match(r"\s*\.ends", line, re.IGNORECASE):
                current = None
            if current and "mm_ok" in line.lower():
                names.add(current.lower())
    if not names:
        raise ShareError(f"no subcircuit in {models} takes mm_ok")
    return names


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ShareError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


# netlist scan

def instances(text, kit):
    """Kit device instances of a netlist: (key, model, index of its last line, switched off)."""
    lines = text.splitlines()
    found, subckt, index = [], "", 0
    while index < len(lines):
        first = index
        logical = lines[index].split(";")[0]
        while index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            index += 1
            logical += " " + lines[index].lstrip()[1:].split(";")[0]
        index += 1

        tokens = re.sub(r"\s*=\s*", "=", logical).split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt" and len(tokens) > 1:
            subckt = tokens[1]
            continue
        if head == ".ends":
            subckt = ""
            continue
        if not head.startswith("x"):
            continue
        positional = [token for token in tokens[1:] if "=" not in token]
        if not positional or positional[-1].lower() not in kit:
            continue
        switches = [token.split("=", 1)[1] for token in tokens if token.lower().startswith("mm_ok=")]
        if len(switches) > 1:
            raise ShareError(f"{tokens[0]} sets mm_ok twice (line {first + 1})")
        off = bool(switches) and switches[0] != "1"
        key = f"{subckt}.{tokens[0]}" if subckt else tokens[0]
        found.append((key, positional[-1], index - 1, off))
    return found


def scan(paths, kit, unique=True):
    """Every kit device of these files, as {lowercase key: (key, model, path)}.

    Benches may define the same fixture twice, so unique=False keeps the first and lets the
    others be switched alike."""
    devices = {}
    for path in paths:
        for key, model, _, off in instances(Path(path).read_text(), kit):
            if off:
                raise ShareError(f"{path}: {key} already sets mm_ok")
            if key.lower() in devices and unique:
                raise ShareError(f"{key} is in {devices[key.lower()][2]} and {path}")
            devices.setdefault(key.lower(), (key, model, path))
    return devices


def switch_off(path, keep, kit):
    """Put mm_ok=0 on every kit device line of path whose key is not in keep (lowercase keys)."""
    text = Path(path).read_text()
    lines = text.splitlines(keepends=True)
    for key, _, last, _ in instances(text, kit):
        if key.lower() in keep:
            continue
        body = lines[last].rstrip("\r\n")
        ending = lines[last][len(body):]
        code, semicolon, comment = body.partition(";")
        lines[last] = code.rstrip() + " mm_ok=0" + (" " + semicolon + comment if semicolon else "") + ending
    Path(path).write_text("".join(lines))


# configuration

def core_files(config, cell):
    """The schematic files of a cell in a signoff configuration."""
    try:
        with open(config, "rb") as handle:
            settings = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ShareError(f"can't read {config}: {error}") from None
    cells = [entry for entry in settings.get("cell", []) if entry.get("name") == cell]
    if len(cells) != 1:
        raise ShareError(f"{config} has {len(cells)} cells named {cell}")
    schematic = cells[0].get("schematic")
    if isinstance(schematic, str):
        schematic = [schematic]
    if not schematic:
        raise ShareError(f"{config}: {cell} has no schematic")
    return schematic


def other_netlists(folder, core):
    """Netlists under ip/ and benches/ of folder that are not the core's."""
    core = {(Path(folder) / path).resolve() for path in core}
    found = []
    for top in ("ip", "benches"):
        for path in sorted((Path(folder) / top).rglob("*")):
            if path.suffix in NETLIST_SUFFIXES and path.is_file() and path.resolve() not in core:
                found.append(path)
    return found


# reading a run

def number(text, where):
    try:
        return finite_number(text, where)
    except ValueError as error:
        raise ShareError(str(error)) from None


def sample_folders(out, bench, corner, samples):
    """The run folders of every sample, in sample order (--seed moves their numbers)."""
    folders = {}
    for folder in (Path(out) / "spec" / bench).glob(f"{corner}_sample_*"):
        suffix = folder.name.removeprefix(f"{corner}_sample_")
        if not suffix.isdigit():
            raise ShareError(f"can't read the sample number of {folder}")
        folders[int(suffix)] = folder
    if len(folders) != samples:
        raise ShareError(f"{Path(out) / 'spec' / bench} holds {len(folders)} samples at {corner}, not {samples}")
    return [folders[number] for number in sorted(folders)]


def read_samples(out, bench, corner, samples, figures=FIGURES):
    """Each figure's value in every sample's run log, in sample order."""
    values = {figure: [] for figure in figures}
    for folder in sample_folders(out, bench, corner, samples):
        log = folder / "run.log"
        if not log.is_file():
            raise ShareError(f"there is no {log}")
        text = log.read_text(errors="replace")
        for figure in figures:
            lines = re.findall(rf"(?m)^\s*{figure}\s*=\s*(\S+)", text)
            if len(lines) != 1:
                raise ShareError(f"{log} prints {figure} {len(lines)} times")
            values[figure].append(number(lines[0], f"{log}: {figure}"))
    return values


def printed_summary(log, bench, corner):
    """signoff's printed mismatch line: {figure: (least, greatest, sigma)}."""
    lines = re.findall(rf"(?m)^{bench} {corner} mismatch: (.*)$", log)
    if len(lines) != 1:
        raise ShareError(f"signoff printed {len(lines)} mismatch lines for {bench} at {corner}")
    summary = {}
    for item in lines[0].split(", "):
        ranged = re.fullmatch(rf"(\w+)=({FLOAT})\.\.({FLOAT})\(sigma ({FLOAT})\)", item)
        single = re.fullmatch(rf"(\w+)=({FLOAT})", item)
        if ranged:
            summary[ranged.group(1)] = tuple(float(ranged.group(index)) for index in (2, 3, 4))
        elif single:
            summary[single.group(1)] = (float(single.group(2)), float(single.group(2)), 0.0)
        else:
            raise ShareError(f"can't read '{item}' in signoff's mismatch line")
    return summary


def spread(values):
    if len(values) < 2:
        raise ShareError(f"{len(values)} samples give no sigma")
    mean = statistics.fmean(values)
    return {"mean": mean, "sigma": statistics.stdev(values), "least": min(values),
            "greatest": max(values), "samples": len(values)}


def check_summary(stats, summary):
    """Our statistics must agree with the figures signoff printed."""
    for figure, result in stats.items():
        if figure not in summary:
            raise ShareError(f"signoff printed no {figure}")
        least, greatest, sigma = summary[figure]
        for name, printed, tolerance in (("least", least, PRINTED_EXTREME_TOLERANCE),
                                         ("greatest", greatest, PRINTED_EXTREME_TOLERANCE),
                                         ("sigma", sigma, PRINTED_SIGMA_TOLERANCE)):
            if not math.isclose(result[name], printed, rel_tol=tolerance, abs_tol=1e-12):
                raise ShareError(f"{figure} {name} is {result[name]:.6g} from the logs, "
                                 f"{printed:g} printed by signoff")


def check_netlist(out, bench, corner, samples, known, core, enabled, kit):
    """The first sample's deck and cells must carry exactly the intended mm_ok switches."""
    folder = sample_folders(out, bench, corner, samples)[0]
    found = {}
    for name in ("run.sp", "cells.spice"):
        path = folder / name
        if not path.is_file():
            raise ShareError(f"there is no {path}")
        for key, _, _, off in instances(path.read_text(errors="replace"), kit):
            found[key.lower()] = off
    missing = sorted(key for key in core if key not in found)
    if missing:
        raise ShareError(f"{folder} lacks {', '.join(missing)}")
    for key, off in found.items():
        if key not in known:
            raise ShareError(f"{folder} holds {key}, which is in none of the copied netlists")
        wanted = enabled is not None and key not in enabled
        if off != wanted:
            raise ShareError(f"{folder}: {key} has mismatch {'off' if off else 'on'}")


def schematic_cells(log):
    lines = re.findall(r"(?m)^Not a sign-off\. Schematic of (.*); runs in ", log)
    if len(lines) != 1:
        raise ShareError("signoff printed no line naming the schematic cells")
    return [name.strip() for name in lines[0].split(",")]


def shares(variances, total):
    """Each variance over total, in percent."""
    if total <= 0:
        raise ShareError("the variance to divide by is zero")
    return {name: 100 * variance / total for name, variance in variances.items()}


def largest(values):
    """The name with the greatest value; a tie goes to the first name in sorted order."""
    if not values:
        raise ShareError("nothing to compare")
    return max(sorted(values), key=lambda name: values[name])


# runs

class Run:
    def __init__(self, label, enabled, model="", seed=None):
        self.label, self.enabled, self.model, self.seed = label, enabled, model, seed
        self.values, self.stats, self.error = None, None, None

    @property
    def folder_name(self):
        return re.sub(r"[^\w.-]", "_", self.label)


def signoff_sim(folder, arguments, log_path):
    command = ["signoff", "sim", *arguments]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=3600)
    except FileNotFoundError:
        raise ShareError("signoff is not on PATH") from None
    log = done.stdout + done.stderr
    Path(log_path).write_text(log)
    return done.returncode, log


def unmet_rows(log, constant=False):
    """signoff's rows that are not met. With constant, a row whose samples all agree is expected."""
    found = []
    for name, status, rest in re.findall(r"(?m)^row (\S+), ([^:]+): (.*)$", log):
        if status.startswith("met"):
            continue
        if constant and status == "not measured" and "gave the same" in rest:
            continue
        found.append(f"{name} {status}")
    return found


def status_error(status, log, constant=False):
    """Why signoff's exit status fails the run, or None."""
    unmet = unmet_rows(log, constant)

    # with every draw off, signoff exits 1 because its mismatch rows can't show mismatch acting
    expected = constant and status == 1 and not unmet and unmet_rows(log)
    if status == 0 or expected:
        return None
    last = log.strip().splitlines()[-1] if log.strip() else "no output"
    return f"signoff sim exited with {status} ({', '.join(unmet) if unmet else last})"


def prepare(folder, run, core, kit):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    if run.enabled is None:
        return
    for path in [*(folder / name for name in core), *other_netlists(folder, core)]:
        switch_off(path, run.enabled, kit)


def measure(run, arguments, work, cell, core, known, core_keys, kit, bench, corner, samples, extracted=False):
    """Run signoff on the run's copy (or on the project for the extracted core) and read its figures."""
    folder = work / run.folder_name
    out = folder / "run"
    constant = run.enabled == set()
    errors = []
    try:
        if extracted:
            folder.mkdir(parents=True, exist_ok=True)
            status, log = signoff_sim(ROOT, [*arguments, "--out", str(out)], folder / "signoff.log")
        else:
            prepare(folder, run, core, kit)
            status, log = signoff_sim(folder, [*arguments, "--schematic", "--out", "run"], folder / "signoff.log")
        verdict = status_error(status, log, constant)
        if verdict:
            errors.append(verdict)

        if (cell in schematic_cells(log)) == extracted:
            raise ShareError(f"{cell} ran from its {'schematic' if extracted else 'layout'}")
        if not extracted:
            check_netlist(out, bench, corner, samples, known, core_keys, run.enabled, kit)
        values = read_samples(out, bench, corner, samples)
        stats = {figure: spread(series) for figure, series in values.items()}
        check_summary(stats, printed_summary(log, bench, corner))
        run.values, run.stats = values, stats
        if constant:
            moving = [figure for figure, result in stats.items() if result["sigma"] != 0]
            if moving:
                errors.append(f"{', '.join(moving)} moved with every draw off")
    except (ShareError, OSError) as error:
        errors.append(str(error))
    run.error = "; ".join(errors) or None


# record

def row(cells, widths):
    return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()


def table(runs, reference, variances, single_variances):
    total = variances.get(reference.label, 0.0)
    of_total = shares(variances, total) if total > 0 else {}
    summed = sum(single_variances.values())
    of_sum = shares(single_variances, summed) if summed > 0 else {}
    lines = [["Run", "Device", "Ic1 mean", "sigma", "sigma/mean", "min", "max", "share", "of sum", "S21 mean",
              "S21 sigma"],
             ["", "", "mA", "mA", "%", "mA", "mA", "%", "%", "dB", "dB"]]
    failures = {}
    for run in runs:
        if run.stats is None:
            lines.append([run.label, run.model or "-"] + ["-"] * 9)
        else:
            ic1, s21 = run.stats["ic1_ma"], run.stats["s21_db"]
            share = f"{of_total[run.label]:.1f}" if run.label in of_total else "-"
            part = f"{of_sum[run.label]:.1f}" if run.label in of_sum else "-"
            lines.append([run.label, run.model or "-", f"{ic1['mean']:.4f}", f"{ic1['sigma']:.4f}",
                          f"{100 * ic1['sigma'] / ic1['mean']:.2f}", f"{ic1['least']:.4f}",
                          f"{ic1['greatest']:.4f}", share, part, f"{s21['mean']:.3f}", f"{s21['sigma']:.4f}"])
        if run.error:
            failures[len(lines) - 1] = f"  failed: {run.error}"
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    text = []
    for index, line in enumerate(lines):
        text.append(row(line, widths))
        if index in failures:
            text.append(failures[index])
    return text


def header(samples, corner):
    return [f"# generated by make mismatch-shares: Ic1 and S21 at {corner} over {samples} mismatch seeds "
            f"with one kit device drawn at a time, on the schematic of lna_core with the lumped coils, "
            f"beside the extracted core with every device drawn (benches/mismatch_share.py)"]


def pooled(runs):
    """Ic1 over the samples of every run that gave figures."""
    return spread([value for run in runs if run.stats for value in run.values["ic1_ma"]])


def record(runs, reference, single, schematic, extracted, outside, arguments, samples, corner):
    command = " ".join(arguments)
    lines = header(samples, corner)
    lines += [f"Every row but the extracted ones is signoff sim {command} --schematic on a copy of the project under "
              "build/mismatch-shares/, in which every kit device line but those of the row carries mm_ok=0. "
              "The first sample's run.sp and cells.spice are read back to check the switches. "
              "The single-device rows are on the schematic, because the extracted netlist comes from the layout "
              "and its devices can't be switched one at a time. The extracted rows are the extracted core with "
              f"every device drawn (signoff sim {command}).",
              "Share is a row's Ic1 variance over that of the all-devices row at the default seeds, and of sum "
              "is over the sum of the single-device variances. The kit's agauss draws no number for a device "
              "whose mm_ok is 0, so every single-device row gives its device the same draws and those rows "
              "compare directly. The all-devices rows draw their own, and a variance from "
              f"{samples} seeds is known only to about {100 * math.sqrt(2 / (samples - 1)):.0f} % (one sigma), "
              "which the other seed sets (--seed) show.",
              "The no-device row must give sigma 0, and signoff marks its mismatch rows not measured there."]
    if outside:
        lines += [f"The outside row holds the benches' own kit devices ({', '.join(outside)}), which are "
                  "off in every other single-device row."]
    variances = {run.label: run.stats["ic1_ma"]["sigma"] ** 2 for run in runs if run.stats}
    single_variances = {run.label: variances[run.label] for run in single if run.stats}
    summed = sum(single_variances.values())
    lines += [""] + table(runs, reference, variances, single_variances)

    lines.append("")
    if reference.stats and summed > 0:
        lines.append(f"The single-device variances add up to "
                     f"{100 * summed / reference.stats['ic1_ma']['sigma'] ** 2:.1f} % of the all-devices "
                     "variance at the default seeds.")
    for name, group in (("schematic", schematic), ("extracted core", extracted)):
        drawn = [run for run in group if run.stats]
        if len(drawn) < 2:
            continue
        together = pooled(drawn)
        lines.append(f"Over its {len(drawn)} seed sets together ({together['samples']} samples), the {name} "
                     f"with every device drawn gives an Ic1 sigma of {together['sigma']:.4f} mA "
                     f"({100 * together['sigma'] / together['mean']:.2f} % of the mean), and the single-device "
                     f"variances add up to {100 * summed / together['sigma'] ** 2:.1f} % of its variance.")
    if summed > 0:
        top = largest(single_variances)
        lines.append(f"Largest share: {top} ({100 * single_variances[top] / summed:.1f} % of the sum).")

    failed = [run.label for run in runs if run.error]
    lines += ["", f"Failed: {', '.join(failed)}." if failed else "Every run passed."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/lna.toml")
    parser.add_argument("--cell", default="lna_core")
    parser.add_argument("--bench", default="sparam")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--seeds", default="2,3,4,5", help="other seed sets for the all-devices run")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default="build/mismatch-shares")
    parser.add_argument("--out", default="doc/runs/mismatch_shares.txt")
    args = parser.parse_args(argv)

    os.chdir(ROOT)
    arguments = [args.config, args.bench, "--corner", args.corner, "--samples", str(args.samples),
                 "-j", str(args.jobs)]
    try:
        text, failed = share_runs(args, arguments)
    except (ShareError, OSError) as error:
        text, failed = header(args.samples, args.corner) + [f"failed before any run: {error}"], True
        text = "\n".join(text) + "\n"
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text, end="")
    return 1 if failed else 0


def share_runs(args, arguments):
    work = ROOT / args.work
    kit = kit_devices(kit_models())
    core = core_files(ROOT / args.config, args.cell)
    core_devices = scan([ROOT / path for path in core], kit)
    outside = scan(other_netlists(ROOT, core), kit, unique=False)
    if not core_devices:
        raise ShareError(f"no kit device in {', '.join(core)}")
    clash = sorted(set(core_devices) & set(outside))
    if clash:
        raise ShareError(f"{', '.join(clash)} are defined in the core and outside it")
    known = {**core_devices, **outside}

    reference = Run("all devices", None)
    nothing = Run("no device", set())
    single = [Run(key, {lower}, model) for lower, (key, model, _) in core_devices.items()]
    if outside:
        models = sorted({model for _, model, _ in outside.values()})
        single.append(Run(f"outside {args.cell}", set(outside), ", ".join(models)))
    other_seeds = [seed for seed in args.seeds.split(",") if seed]
    seeds = [Run(f"all devices, --seed {seed}", None, seed=seed) for seed in other_seeds]
    extracted = [Run("extracted", None), *(Run(f"extracted, --seed {seed}", None, seed=seed) for seed in other_seeds)]

    runs = [reference, nothing, *single, *seeds, *extracted]
    for run in runs:
        extra = ["--seed", str(run.seed)] if run.seed else []
        measure(run, arguments + extra, work, args.cell, core, known, set(core_devices), kit,
                args.bench, args.corner, args.samples, extracted=run in extracted)
        print(f"{run.label}: {'failed: ' + run.error if run.error else 'done'}", flush=True)

    outside_keys = [key for key, _, _ in outside.values()]
    text = record(runs, reference, single, [reference, *seeds], extracted, outside_keys, arguments,
                  args.samples, args.corner)
    return text, any(run.error for run in runs)


if __name__ == "__main__":
    sys.exit(main())
