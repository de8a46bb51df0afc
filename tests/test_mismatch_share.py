import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mismatch_share"
RUN = CASES / "run"
KIT = {"npn13g2", "rppd", "cap_cmim", "sg13_hv_nmos"}

if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))

import mismatch_share as share  # noqa: E402

IC1_SIGMA = math.sqrt(0.84 / 3)
S21_SIGMA = math.sqrt(0.32 / 3)


def statistics_of(folder, samples=4):
    values = share.read_samples(folder, "sparam", "tt", samples)
    return values, {figure: share.spread(series) for figure, series in values.items()}


def copy_run(tmp_path, order=(1, 2, 3, 4)):
    """The hand-written run with its samples renumbered: sample k of the copy is order[k-1]."""
    target = tmp_path / "run"
    shutil.copytree(RUN, target)
    folder = target / "spec" / "sparam"
    for sample in order:
        (folder / f"tt_sample_{sample}").rename(folder / f"old_{sample}")
    for new, old in enumerate(order, 1):
        (folder / f"old_{old}").rename(folder / f"tt_sample_{new}")
    return target


def edit_log(run, sample, old, new):
    log = run / "spec" / "sparam" / f"tt_sample_{sample}" / "run.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))


# statistics from the run logs

def test_known_mean_sigma_and_extremes():
    values, stats = statistics_of(RUN)
    assert values["ic1_ma"] == [3.6, 3.0, 4.2, 3.2]
    assert stats["ic1_ma"]["mean"] == pytest.approx(3.5, rel=1e-12)
    assert stats["ic1_ma"]["sigma"] == pytest.approx(IC1_SIGMA, rel=1e-12)
    assert (stats["ic1_ma"]["least"], stats["ic1_ma"]["greatest"]) == (3.0, 4.2)
    assert stats["s21_db"]["mean"] == pytest.approx(14.0, rel=1e-12)
    assert stats["s21_db"]["sigma"] == pytest.approx(S21_SIGMA, rel=1e-12)
    share.check_summary(stats, share.printed_summary((RUN / "signoff.log").read_text(), "sparam", "tt"))


def test_extremes_in_both_orders(tmp_path):
    backward = copy_run(tmp_path, order=(4, 3, 2, 1))
    values, stats = statistics_of(backward)
    assert values["ic1_ma"] == [3.2, 4.2, 3.0, 3.6]
    assert (stats["ic1_ma"]["least"], stats["ic1_ma"]["greatest"]) == (3.0, 4.2)
    assert (stats["s21_db"]["least"], stats["s21_db"]["greatest"]) == (13.6, 14.4)
    assert stats["ic1_ma"]["sigma"] == pytest.approx(IC1_SIGMA, rel=1e-12)


def test_seed_numbers_are_read_in_order(tmp_path):
    run = copy_run(tmp_path)
    folder = run / "spec" / "sparam"
    for sample in (1, 2, 3, 4):
        (folder / f"tt_sample_{sample}").rename(folder / f"tt_sample_{20000 + sample}")
    values, _ = statistics_of(run)
    assert values["ic1_ma"] == [3.6, 3.0, 4.2, 3.2]


@pytest.mark.parametrize("old, new", [("ic1_ma = 4.2e+00", "ic1_ma = 4.2e+0x"),
                                      ("ic1_ma = 4.2e+00", "ic1_ma = nan"),
                                      ("ic1_ma = 4.2e+00\n", ""),
                                      ("vce1_v", "ic1_ma"),
                                      ("s21_db              =  1.36e+01", "s21_db = ")])
def test_garbled_log_raises(tmp_path, old, new):
    run = copy_run(tmp_path)
    edit_log(run, 3, old, new)
    with pytest.raises(share.ShareError):
        statistics_of(run)


def test_missing_or_extra_samples_raise(tmp_path):
    run = copy_run(tmp_path)
    with pytest.raises(share.ShareError):
        statistics_of(run, samples=5)
    with pytest.raises(share.ShareError):
        statistics_of(run, samples=3)
    (run / "spec" / "sparam" / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(share.ShareError):
        statistics_of(run)
    with pytest.raises(share.ShareError):
        statistics_of(tmp_path / "absent")
    with pytest.raises(share.ShareError):
        share.spread([3.4])


# signoff's printed line

def test_printed_summary_known_answer():
    summary = share.printed_summary((RUN / "signoff.log").read_text(), "sparam", "tt")
    assert summary["ic1_ma"] == (3.0, 4.2, 0.529)
    assert summary["s21_db"] == (13.6, 14.4, 0.327)
    assert summary["s11_db"] == (-25.0, -25.0, 0.0)


@pytest.mark.parametrize("old, new", [("(sigma 0.529)", "(sigma 1.058)"),
                                      ("ic1_ma=3..4.2", "ic1_ma=4.2..3"),
                                      ("s21_db=13.6..14.4", "s21_db=13.6..14.5")])
def test_summary_that_disagrees_raises(old, new):
    _, stats = statistics_of(RUN)
    log = (RUN / "signoff.log").read_text().replace(old, new)
    with pytest.raises(share.ShareError):
        share.check_summary(stats, share.printed_summary(log, "sparam", "tt"))


@pytest.mark.parametrize("log", ["sparam tt: ic1_ma=3.4\n",
                                 "sparam tt mismatch: ic1_ma=3..4.2(sigma 0.5x)\n",
                                 "sparam tt mismatch: ic1_ma=3..4.2(sigma 0.5)\nsparam tt mismatch: ic1_ma=3\n"])
def test_garbled_summary_raises(log):
    with pytest.raises(share.ShareError):
        share.printed_summary(log, "sparam", "tt")


def test_summary_without_a_figure_raises():
    _, stats = statistics_of(RUN)
    with pytest.raises(share.ShareError):
        share.check_summary(stats, share.printed_summary("sparam tt mismatch: ic1_ma=3..4.2(sigma 0.529)\n",
                                                         "sparam", "tt"))


# shares and the largest

def test_shares_known_answer():
    assert share.shares({"q1": 0.01, "qref": 0.04}, 0.05) == pytest.approx({"q1": 20.0, "qref": 80.0})
    with pytest.raises(share.ShareError):
        share.shares({"q1": 0.01}, 0.0)


def test_largest_in_both_orders():
    assert share.largest({"q1": 0.01, "qref": 0.04, "rfeed": 0.001}) == "qref"
    assert share.largest({"rfeed": 0.001, "qref": 0.04, "q1": 0.01}) == "qref"
    with pytest.raises(share.ShareError):
        share.largest({})


# netlists

def test_kit_devices_are_those_with_mm_ok(tmp_path):
    assert share.kit_devices(CASES / "kit") == {"npn13g2", "cap_cmim"}
    with pytest.raises(share.ShareError):
        share.kit_devices(tmp_path)


def test_instances_of_a_block():
    found = share.instances((CASES / "block.spice").read_text(), KIT)
    assert [(key, model, off) for key, model, _, off in found] == [
        ("blk.XQA", "npn13G2", False), ("blk.XR1", "rppd", False), ("blk.XC1", "cap_cmim", False),
        ("XTOP", "sg13_hv_nmos", False)]


def test_switch_off_all_but_one(tmp_path):
    netlist = tmp_path / "block.spice"
    shutil.copy(CASES / "block.spice", netlist)
    share.switch_off(netlist, {"blk.xr1"}, KIT)
    text = netlist.read_text()
    states = {key: off for key, _, _, off in share.instances(text, KIT)}
    assert states == {"blk.XQA": True, "blk.XR1": False, "blk.XC1": True, "XTOP": True}
    assert "XQA A B VSS VSS npn13G2 Nx=2 mm_ok=0\n" in text
    assert "XC1 B VSS cap_cmim w = 10u l = 10u mm_ok=0\n" in text
    assert "* XNOTE A B VSS npn13G2 in a comment is no device\n" in text
    assert text.count("mm_ok=0") == 3
    with pytest.raises(share.ShareError):
        share.scan([netlist], KIT)


def test_switch_off_lands_on_a_continued_line(tmp_path):
    netlist = tmp_path / "block.spice"
    shutil.copy(CASES / "block.spice", netlist)
    share.switch_off(netlist, {"blk.xqa"}, KIT)
    assert "+ l=2u mm_ok=0 ; feed resistor\n" in netlist.read_text()


def test_scan_refuses_a_device_twice(tmp_path):
    twice = tmp_path / "twice.spice"
    twice.write_text((CASES / "block.spice").read_text() * 2)
    with pytest.raises(share.ShareError):
        share.scan([twice], KIT)
    assert set(share.scan([twice], KIT, unique=False)) == {"blk.xqa", "blk.xr1", "blk.xc1", "xtop"}


def netlist_run(tmp_path, keep):
    folder = tmp_path / "run" / "spec" / "sparam" / "tt_sample_1"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "block.spice", folder / "cells.spice")
    share.switch_off(folder / "cells.spice", keep, KIT)
    (folder / "run.sp").write_text("* deck\n.include cells.spice\nXB A B 0 blk\n")
    return tmp_path / "run"


def test_netlist_check(tmp_path):
    known = {"blk.xqa", "blk.xr1", "blk.xc1", "xtop"}
    core = {"blk.xqa", "blk.xr1", "blk.xc1"}
    out = netlist_run(tmp_path, {"blk.xqa"})
    share.check_netlist(out, "sparam", "tt", 1, known, core, {"blk.xqa"}, KIT)
    with pytest.raises(share.ShareError):
        share.check_netlist(out, "sparam", "tt", 1, known, core, {"blk.xr1"}, KIT)
    with pytest.raises(share.ShareError):
        share.check_netlist(out, "sparam", "tt", 1, known, core, None, KIT)
    with pytest.raises(share.ShareError):
        share.check_netlist(out, "sparam", "tt", 1, known, core | {"blk.xmissing"}, {"blk.xqa"}, KIT)
    with pytest.raises(share.ShareError):
        share.check_netlist(out, "sparam", "tt", 1, known - {"xtop"}, core, {"blk.xqa"}, KIT)


def test_core_files_from_the_configuration(tmp_path):
    files = share.core_files(ROOT / "signoff" / "lna.toml", "lna_core")
    assert "ip/lna_core.spice" in files and "ip/lna_bias.spice" in files
    with pytest.raises(share.ShareError):
        share.core_files(ROOT / "signoff" / "lna.toml", "nocell")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[cell]\nname = 'lna_core'\n")
    with pytest.raises(share.ShareError):
        share.core_files(garbled, "lna_core")
    with pytest.raises(share.ShareError):
        share.core_files(tmp_path / "absent.toml", "lna_core")


# signoff's verdicts and the record

def test_unmet_rows():
    log = ("row s21, met on the schematic: 14 dB (at least 11) at tt\n"
           "row s21_mismatch, not measured: all 30 samples at tt gave the same, so nothing shows\n"
           "row s22, not met: -9 dB (at most -10) at tt\n")
    assert share.unmet_rows(log) == ["s21_mismatch not measured", "s22 not met"]
    assert share.unmet_rows(log, constant=True) == ["s22 not met"]


def known_run(label, sigma, model="npn13G2", error=None):
    run = share.Run(label, {label}, model)
    run.stats = {"ic1_ma": {"mean": 3.5, "sigma": sigma, "least": 3.0, "greatest": 4.0, "samples": 30},
                 "s21_db": {"mean": 14.0, "sigma": 0.25, "least": 13.5, "greatest": 14.5, "samples": 30}}
    run.values = {"ic1_ma": [3.5 - sigma, 3.5 + sigma], "s21_db": [14.0, 14.0]}
    run.error = error
    return run


def test_record_shares_and_failures():
    reference = known_run("all devices", 0.25, model="")
    qref, q1 = known_run("lna_bias.XQREF", 0.2), known_run("lna_amp.XQ1A", 0.1)
    broken = share.Run("lna_bias.XRB", {"lna_bias.xrb"}, "rppd")
    broken.error = "signoff sim exited with 1"
    other = known_run("all devices, --seed 2", 0.25, model="")
    other.values["ic1_ma"] = [3.0, 4.0]
    text = share.record([reference, qref, q1, broken, other], reference, [qref, q1, broken], [reference, other],
                        [], [], ["signoff/lna.toml", "sparam"], 30, "tt")
    lines = text.splitlines()
    assert lines[0].startswith("# generated by make mismatch-shares: ")
    row = next(line for line in lines if line.startswith("lna_bias.XQREF")).split()
    assert row[1:] == ["npn13G2", "3.5000", "0.2000", "5.71", "3.0000", "4.0000", "64.0", "80.0",
                       "14.000", "0.2500"]
    assert next(line for line in lines if line.startswith("lna_amp.XQ1A")).split()[7:9] == ["16.0", "20.0"]
    assert "  failed: signoff sim exited with 1" in lines
    assert "The single-device variances add up to 80.0 % of the all-devices variance at the default seeds." in lines
    assert "Largest share: lna_bias.XQREF (80.0 % of the sum)." in lines
    together = math.sqrt((2 * 0.25 ** 2 + 2 * 0.5 ** 2) / 3)
    assert (f"Over its 2 seed sets together (4 samples), the schematic with every device drawn gives an Ic1 "
            f"sigma of {together:.4f} mA ({100 * together / 3.5:.2f} % of the mean), and the single-device "
            f"variances add up to {100 * 0.05 / together ** 2:.1f} % of its variance.") in lines
    assert lines[-1] == "Failed: lna_bias.XRB."


def test_a_run_that_cannot_start_is_recorded_as_failed(tmp_path):
    out = tmp_path / "record.txt"
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "mismatch_share.py"), "--out", str(out),
                           "--work", str(tmp_path / "work")], capture_output=True, text=True, env=environment,
                          timeout=60)
    assert done.returncode != 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# generated by make mismatch-shares: ")
    assert lines[1] == "failed before any run: PDK_ROOT is not set"


def test_exit_status_with_every_draw_off():
    constant = ("row s21_mismatch, not measured: all 30 samples at tt gave the same, so nothing shows\n"
                "Not a sign-off. Schematic of lna_core; runs in run/spec\n")
    assert share.status_error(0, constant) is None
    assert share.status_error(1, constant, constant=True) is None
    assert share.status_error(1, constant) == "signoff sim exited with 1 (s21_mismatch not measured)"
    assert share.status_error(2, constant, constant=True) is not None
    assert share.status_error(1, "SIGNOFF ERROR: there is no corner nocorner\n", constant=True) is not None
    assert share.status_error(1, "", constant=True) == "signoff sim exited with 1 (no output)"
