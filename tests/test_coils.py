import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OMEGA = 2 * math.pi * 5.8e9
SCALE = {"n": 1e-9, "p": 1e-12}


def coil_lines(path=ROOT / "ip" / "lna.spice"):
    """The coil instances of a netlist with their parameters."""
    found = {}
    for name, nodes, cell, parameters in re.findall(r"(?m)^(XL\w+)\s+((?:\S+\s+)+?)(lna_coil\w*)\s+(.*)$",
                                                    path.read_text()):
        values = {key: float(number) * SCALE.get(unit, 1) for key, number, unit in
                  re.findall(r"(\w+)=([\d.]+)([np]?)", parameters)}
        found[name.upper()] = (cell, parameters, values)
    assert set(found) == {"XLB", "XLE", "XLOUT"}, found
    return found


TEMPERATURES = (27, 85, -20)
ALPHA = 3.53e-3


@pytest.fixture(scope="module")
def impedances(tmp_path_factory):
    """Each coil's impedance at 5.8 GHz and its DC resistance, by temperature."""
    folder = tmp_path_factory.mktemp("coils")
    shutil.copy(ROOT / "ip" / "coils.spice", folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    coils = coil_lines()
    deck = ["Coil impedances at 5.8 GHz", ".include coils.spice"]
    for index, (name, (cell, parameters, _)) in enumerate(coils.items()):
        # the tapped coil is driven end to end with its tap open
        nodes = f"N{index} TAP{index} 0" if cell == "lna_coil_tap" else f"N{index} 0"
        deck += [f"I{index} 0 N{index} dc 1 ac 1", f"X{name} {nodes} {cell} {parameters}"]
    probes = " ".join(f"real(v(n{index})) imag(v(n{index}))" for index in range(len(coils)))
    direct = " ".join(f"v(n{index})" for index in range(len(coils)))
    deck += [".control"]
    for temperature in TEMPERATURES:
        deck += [f"set temp={temperature}", "op", f"print {direct} > dc{temperature}.txt",
                 "ac lin 1 5.8e9 5.8e9", f"print {probes} > coil{temperature}.txt"]
    deck += [".endc", ".end"]
    (folder / "coil.cir").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "coil.cir"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {}
    for temperature in TEMPERATURES:
        values = dict(re.findall(r"^(\w+\(v\(n\d\)\))\s+=\s+(\S+)",
                                 (folder / f"coil{temperature}.txt").read_text(), re.M))
        direct = dict(re.findall(r"^(v\(n\d\))\s+=\s+(\S+)", (folder / f"dc{temperature}.txt").read_text(), re.M))
        # 1 A of DC reads the resistance in ohm
        found[temperature] = {
            name: (complex(float(values[f"real(v(n{index}))"]), float(values[f"imag(v(n{index}))"])),
                   float(direct[f"v(n{index})"]))
            for index, name in enumerate(coils)}
    return found


@pytest.mark.parametrize("name, quality", [("XLB", 10), ("XLE", 7), ("XLOUT", 10)])
def test_coil_inductance_and_q(impedances, name, quality):
    cell, _, values = coil_lines()[name]
    if cell == "lna_coil_tap":
        inductance = values["l1"] + values["l2"] + 2 * values["k"] * math.sqrt(values["l1"] * values["l2"])
    else:
        inductance = values["l"]
    assert values["q"] == quality
    impedance, resistance = impedances[27][name]
    assert impedance.imag / OMEGA == pytest.approx(inductance, rel=1e-3)
    assert impedance.imag / impedance.real == pytest.approx(quality, rel=1e-3)

    # a drawn coil's DC resistance is its own, well below the loss at 5.8 GHz
    assert resistance == pytest.approx(values["rdc"], rel=1e-3)
    assert resistance < 0.5 * impedance.real


@pytest.mark.parametrize("temperature", [85, -20])
@pytest.mark.parametrize("name", ["XLB", "XLE", "XLOUT"])
def test_coil_loss_follows_the_aluminium(impedances, name, temperature):
    """rdc takes the whole resistivity change, the skin-effect loss its square root."""
    cold_impedance, cold_resistance = impedances[27][name]
    impedance, resistance = impedances[temperature][name]
    ratio = 1 + ALPHA * (temperature - 27)
    assert resistance == pytest.approx(cold_resistance * ratio, rel=1e-3)

    skin = cold_impedance.real - cold_resistance
    assert impedance.real == pytest.approx(cold_resistance * ratio + skin * math.sqrt(ratio), rel=2e-3)

    # the inductance moves only by the skin section's share
    assert impedance.imag == pytest.approx(cold_impedance.imag, rel=0.01)


@pytest.mark.parametrize("bench", ["tank.sp", "core_bias.sp"])
def test_bench_has_the_coils_of_lna(bench):
    assert coil_lines(ROOT / "benches" / bench) == coil_lines()
