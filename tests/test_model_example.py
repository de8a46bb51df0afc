import re

import pytest

from model import example
from model.bench import ROOT

LOG = """Circuit: * lna_core's behavioural model
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
s21_db = 1.413193e+01
Note: Simulation executed from .control section
"""

VALUES = """row,where,value,unit,netlist
s11,tt,-24.2,dB,schematic
s21,slow_hot,11.94,dB,schematic
s21,tt,14.128,dB,schematic
"""


def run(tmp_path, log, values, corner, capsys):
    (tmp_path / "example.log").write_text(log)
    (tmp_path / "values.csv").write_text(values)
    status = example.main([str(tmp_path / "example.log"), str(tmp_path / "values.csv"), "--corner", corner])
    output = capsys.readouterr()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output.out, re.M))
    return status, figures, output.err


def test_example_beside_the_bench(tmp_path, capsys):
    status, figures, _ = run(tmp_path, LOG, VALUES, "tt", capsys)
    assert status == 0
    assert float(figures["s21_example_db"]) == pytest.approx(14.1319, abs=1e-4)
    assert float(figures["s21_sparam_db"]) == pytest.approx(14.128, abs=1e-4)
    assert float(figures["s21_example_less_sparam_db"]) == pytest.approx(0.0039, abs=1e-4)


def test_corner_picked_and_sign_kept_in_both_orders(tmp_path, capsys):
    lines = VALUES.splitlines()
    reordered = "\n".join([lines[0]] + lines[:0:-1]) + "\n"
    for values in (VALUES, reordered):
        status, figures, _ = run(tmp_path, "s21_db = 12.5\n", values, "slow_hot", capsys)
        assert status == 0
        assert float(figures["s21_sparam_db"]) == pytest.approx(11.94)
        assert float(figures["s21_example_less_sparam_db"]) == pytest.approx(0.56)
    status, figures, _ = run(tmp_path, "s21_db = 11.5\n", VALUES, "slow_hot", capsys)
    assert float(figures["s21_example_less_sparam_db"]) == pytest.approx(-0.44)


@pytest.mark.parametrize("log, values, corner", [
    ("Note: Simulation executed from .control section\n", VALUES, "tt"),
    (LOG + "s21_db = 1.4e+01\n", VALUES, "tt"),
    ("s21_db = nan\n", VALUES, "tt"),
    ("s21_db = 14,13\n", VALUES, "tt"),
    (LOG, VALUES, "nokit"),
    (LOG, VALUES.replace("14.128", "garbled"), "tt"),
    (LOG, "row,where,value\n", "tt"),
])
def test_missing_or_garbled_input_fails(tmp_path, capsys, log, values, corner):
    status, figures, error = run(tmp_path, log, values, corner, capsys)
    assert status == 1
    assert not figures
    assert error.startswith("model example:")


def test_missing_files_fail(tmp_path, capsys):
    status = example.main([str(tmp_path / "none.log"), str(tmp_path / "none.csv"), "--corner", "tt"])
    assert status == 1
    assert "model example:" in capsys.readouterr().err


def values_of(text, names):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() in names:
            found[words[0].upper()] = words[-1].strip("{}")
    return found


def test_example_deck_uses_the_benches_fixture():
    deck = (ROOT / "model/example.sp").read_text()
    rig = (ROOT / "benches/rig.spice").read_text()
    assert deck.startswith("* ")
    parameters = dict(re.findall(r"(\w+)=(\S+)", " ".join(re.findall(r"^\.param (.*)$", rig, re.M))))
    bonds = values_of(deck, {"LBOND", "RBOND", "LVSS", "LVSSO", "KBONDS", "LSHARED", "CPADI", "CPADO"})
    assert bonds["LBOND"] == parameters["lvcc"] and bonds["RBOND"] == parameters["rvcc"]
    assert bonds["LVSS"] == bonds["LVSSO"] == parameters["lground"]
    assert bonds["KBONDS"] == parameters["kground"]
    assert bonds["LSHARED"] == parameters["lshared"]
    pad = re.search(r"cparasitic c=(\S+)", rig).group(1)
    assert bonds["CPADI"] == bonds["CPADO"] == pad
    includes = re.findall(r"^\.include (\S+)", deck, re.M)
    assert includes == ["build/model/tt/lna_core_model.spice", "ip/coils.spice", "ip/lna_mode.spice",
                        "ip/lna_bypass.spice", "ip/lna.spice"]
    libraries = re.findall(r"^\.lib \$PDK_ROOT/ihp-sg13g2/libs\.tech/ngspice/models/(\S+) (\S+)$", deck, re.M)
    assert libraries == [("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
                         ("cornerDIO.lib", "dio_tt")]
    rig_esd = sorted(re.findall(r"^XESD\S*\s+VCC PAD VSS (\S+)$", rig, re.M))
    assert len(rig_esd) == 2
    for pad_node in ("IN", "OUT"):
        assert sorted(re.findall(rf"^XESD\S*\s+VCC {pad_node} VSS (\S+)$", deck, re.M)) == rig_esd
    ports = re.search(r"^\.subckt lna (.*)$", (ROOT / "ip/lna.spice").read_text(), re.M).group(1).split()
    instance = re.search(r"^XLNA (.*) lna$", deck, re.M).group(1).split()
    assert len(instance) == len(ports) and instance[ports.index("BYP")] == "BYP"
    assert re.search(r"^pre_osdi build/model/lna_core\.osdi$", deck, re.M)
    kit_osdi = re.findall(r"^pre_osdi \$PDK_ROOT/ihp-sg13g2/libs\.tech/ngspice/osdi/(\S+)$", deck, re.M)
    assert kit_osdi == ["psp103.osdi", "r3_cmc.osdi"]
    assert re.search(r"^set num_threads=1$", deck, re.M)
