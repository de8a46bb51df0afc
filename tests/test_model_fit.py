import re

import numpy as np
import pytest

from meas.tone import tone_phasor
from model import fit
from model.bench import (NOISE_PORTS, ROOT, BenchError, body, card_heading, cex_line, deck_noise_outputs,
                         netlist_description, noise_matrix, noise_outputs, noise_parameters,
                         split_subcircuits)

FREQ = 5.8e9
OMEGA = 2 * np.pi * FREQ


def cubic_gains(a1, a3, b3, amplitudes):
    """Fundamental gain of y = a1 x + a3 x^3 + b3 d(x^3)/dt, sampled and read by tone_phasor."""
    t = np.arange(0, 50e-9, 0.5e-12)
    gains = []
    for amplitude in amplitudes:
        x = amplitude * np.sin(OMEGA * t)
        cube_rate = 3 * x ** 2 * amplitude * OMEGA * np.cos(OMEGA * t)
        y = a1 * x + a3 * x ** 3 + b3 * cube_rate
        gains.append(tone_phasor(t, y, FREQ, 10e-9, 40e-9) / tone_phasor(t, x, FREQ, 10e-9, 40e-9))
    return np.array(gains)


AMPLITUDES = [fit.emf_amplitude(level) for level in (-40, -30, -20)]


def test_memoryless_cubic_read_back():
    a1, a3 = 2.5, -40.0
    kappa, growth, expected = fit.compression(AMPLITUDES, cubic_gains(a1, a3, 0, AMPLITUDES))
    assert kappa.real == pytest.approx(0.75 * a3 / a1, rel=0.01)
    assert abs(kappa.imag) < 0.01 * abs(kappa.real)
    assert growth[-1] == pytest.approx(expected[-1], abs=0.05)


def test_complex_third_order_term_read_back_in_both_parts():
    a1, a3, b3 = 2.5, -40.0, 30.0 / OMEGA
    kappa, _, _ = fit.compression(AMPLITUDES, cubic_gains(a1, a3, b3, AMPLITUDES))
    known = 0.75 * (a3 + 1j * OMEGA * b3) / a1
    assert kappa.real == pytest.approx(known.real, rel=0.01)
    assert kappa.imag == pytest.approx(known.imag, rel=0.01)


def test_compression_that_does_not_grow_as_a_cubic_fails():
    gains = cubic_gains(2.5, -40.0, 0, AMPLITUDES)
    gains[1] = gains[0] * (1 + 3 * (gains[1] / gains[0] - 1))
    with pytest.raises(ValueError, match="cubic"):
        fit.compression(AMPLITUDES, gains)


def test_compression_rejects_garbled_input():
    gains = cubic_gains(2.5, -40.0, 0, AMPLITUDES)
    with pytest.raises(ValueError):
        fit.compression(AMPLITUDES[:2], gains[:2])
    with pytest.raises(ValueError):
        fit.compression(AMPLITUDES[::-1], gains[::-1])
    broken = gains.copy()
    broken[2] = np.nan
    with pytest.raises(ValueError):
        fit.compression(AMPLITUDES, broken)
    with pytest.raises(ValueError):
        fit.compression(AMPLITUDES, [gains[0]] * 3)


def test_iip3_of_a_known_cubic():
    # y = x - x^3 / 3: A_ip3^2 = 4/3 |a1/a3| = 4 V^2, so IIP3 = 4 / (8 * 50) W = 10 dBm
    kappa = 0.75 * (-1 / 3) / 1
    assert fit.iip3_from_kappa_dbm(kappa) == pytest.approx(10.0, abs=1e-9)
    assert fit.iip3_from_kappa_dbm(kappa / 2) == pytest.approx(10.0 + 10 * np.log10(2), abs=1e-9)


def test_cubic_coefficients_move_the_gain_as_measured():
    # a stage whose gain is G = gm Z / (1 + gm Zf), so d(ln G)/d(gm) = 1 / (gm (1 + gm Zf))
    gm, zf, vbe = 0.1, 20 + 5j, 2.0 - 1.0j
    sensitivity = 1 / (gm * (1 + gm * zf))
    gm3, cm3 = 0.3, 2e-12
    kappa = 0.75 * abs(vbe) ** 2 * (gm3 + 1j * OMEGA * cm3) * sensitivity
    back = fit.cubic_coefficients(kappa, vbe, sensitivity, OMEGA)
    assert back == pytest.approx((gm3, cm3), rel=1e-9)


def test_admittance_read_back():
    rng = np.random.default_rng(7)
    y = rng.normal(size=(4, 4)) + 1j * rng.normal(size=(4, 4))
    v = np.eye(4) + 0.01 * rng.normal(size=(4, 4))
    assert fit.admittance(v, y @ v) == pytest.approx(y)
    singular = np.ones((4, 4))
    with pytest.raises(ValueError, match="independent"):
        fit.admittance(singular, y @ singular)
    with pytest.raises(ValueError):
        fit.admittance(v[:3], (y @ v)[:3])


def test_series_rc_read_back():
    r, c = 3.0, 400e-15
    y = 1 / (r + 1 / (1j * OMEGA * c))
    assert fit.series_rc(y, OMEGA) == pytest.approx((r, c), rel=1e-12)
    with pytest.raises(ValueError, match="capacitive"):
        fit.series_rc(1 / (r + 1j * OMEGA * 1e-9), OMEGA)
    assert fit.shunt_capacitance(1e-3 + 1j * OMEGA * 20e-15, OMEGA) == pytest.approx(20e-15)
    with pytest.raises(ValueError):
        fit.shunt_capacitance(-1j * 1e-3, OMEGA)


def combined(sx, sy, sxy, a):
    """Density of x + a y for densities sx, sy and cross-spectrum <x y*> = sxy."""
    return sx + abs(a) ** 2 * sy + 2 * (np.conj(a) * sxy).real


@pytest.mark.parametrize("first, second", [(1, 1j), (-1, -1j), (-1, 0.8 + 0.9j), (1j, 1)])
def test_cross_spectrum_read_back(first, second):
    sx, sy, sxy = 4.0, 9.0, 1.5 - 2.0j
    pairs = ((first, combined(sx, sy, sxy, first)), (second, combined(sx, sy, sxy, second)))
    assert fit.cross_spectrum(sx, sy, pairs) == pytest.approx(sxy)
    # the conjugate pair gives the conjugate, and exchanging x and y with it
    assert fit.cross_spectrum(sy, sx, ((a, combined(sy, sx, np.conj(sxy), a)) for a in (first, second))) \
        == pytest.approx(np.conj(sxy))


def test_cross_spectrum_rejects_bad_input():
    with pytest.raises(ValueError, match="phase"):
        fit.cross_spectrum(4.0, 9.0, ((1.0, 13.0), (-1.0, 13.0)))
    with pytest.raises(ValueError):
        fit.cross_spectrum(4.0, np.nan, ((1.0, 13.0), (1j, 13.0)))
    with pytest.raises(ValueError):
        fit.cross_spectrum(4.0, 9.0, ((1.0, -13.0), (1j, 13.0)))
    with pytest.raises(ValueError):
        fit.cross_spectrum(4.0, 9.0, ((1.0, 13.0),))


def known_noise(ports):
    """A correlation matrix of distinct entries and the fixture's densities of it."""
    rng = np.random.default_rng(3)
    size = len(ports)
    lower = np.tril(rng.normal(size=(size, size)) + 1j * rng.normal(size=(size, size)), -1)
    lower += np.diag(1 + rng.random(size))
    matrix = lower @ lower.conj().T * 1e-24
    turns = {port: 1j * (1 + 0.01 * index) for index, port in enumerate(ports)}
    psd = {}
    for row, first in enumerate(ports):
        psd[f"n{first}"] = matrix[row, row].real
        for column in range(row + 1, len(ports)):
            second = ports[column]
            for kind, a in (("n", -1), ("j", -turns[second])):
                psd[f"n{first},{kind}{second}"] = combined(matrix[row, row].real, matrix[column, column].real,
                                                           matrix[row, column], a)
    return matrix, psd, turns


def test_noise_matrix_read_back():
    matrix, psd, turns = known_noise(NOISE_PORTS)
    got = noise_matrix(psd, turns)
    assert got == pytest.approx(matrix, rel=1e-9, abs=1e-9 * np.abs(matrix).max())
    # a pair read in the other order lands on the other side of the diagonal
    swapped, psd_swapped, turns_swapped = known_noise(NOISE_PORTS[::-1])
    got = noise_matrix(psd_swapped, turns_swapped, NOISE_PORTS[::-1])
    assert got == pytest.approx(swapped, rel=1e-9, abs=1e-9 * np.abs(swapped).max())


def test_noise_matrix_fails_on_missing_or_garbled_densities():
    _, psd, turns = known_noise(NOISE_PORTS)
    missing = dict(psd)
    del missing["nlbin,jrfin"]
    with pytest.raises(KeyError):
        noise_matrix(missing, turns)
    garbled = dict(psd, **{"nemit,ncoll": np.nan})
    with pytest.raises(ValueError):
        noise_matrix(garbled, turns)
    with pytest.raises(ValueError, match="phase"):
        noise_matrix(psd, dict(turns, vsso=1.0))


def test_noise_outputs_match_the_fixture_deck():
    outputs = noise_outputs()
    ports = len(NOISE_PORTS)
    assert len(outputs) == ports ** 2
    assert outputs[:ports] == [f"n{port}" for port in NOISE_PORTS]
    assert outputs[ports:ports + 2] == ["nbase,nemit", "nbase,jemit"]
    assert deck_noise_outputs(body("benches/model/fixture.sp")) == outputs


def test_deck_noise_outputs_read_both_loop_forms_and_reject_others():
    deck = "foreach output na nb\n  noise v($output) vp lin 1 1 1\nend\n" \
           "foreach second nb jb\n  noise v(na,$second) vp lin 1 1 1\nend\n"
    assert deck_noise_outputs(deck) == ["na", "nb", "na,nb", "na,jb"]
    with pytest.raises(BenchError, match="does not take"):
        deck_noise_outputs("foreach second nb jb\n  noise v(na,nb) vp lin 1 1 1\nend\n")


def test_noise_parameters_are_the_models_own():
    lower = np.array([[2, 0, 0], [1 + 1j, 3, 0], [0.5 - 2j, 1j, 1]])
    parameters = noise_parameters(lower)
    assert parameters["l11"] == 2 and parameters["l33"] == 1
    assert (parameters["l21r"], parameters["l21i"]) == (1, 1)
    assert (parameters["l31r"], parameters["l31i"], parameters["l32r"], parameters["l32i"]) == (0.5, -2, 0, 1)
    assert len(parameters) == 9
    declared = set(re.findall(r"\b(l\d\d[ri]?) = 0", (ROOT / "model/lna_core.va").read_text()))
    assert declared == set(noise_parameters(np.eye(len(NOISE_PORTS), dtype=complex)))


def test_cholesky_read_back_and_rejects():
    lower = np.array([[2, 0, 0], [1 + 1j, 3, 0], [0.5 - 2j, 1j, 1]])
    matrix = lower @ lower.conj().T
    assert fit.cholesky(matrix) == pytest.approx(lower)
    with pytest.raises(ValueError, match="Hermitian"):
        fit.cholesky(matrix + np.triu(np.ones((3, 3)), 1))
    with pytest.raises(ValueError, match="positive"):
        fit.cholesky(-matrix)


def test_settle_tau():
    assert fit.settle_tau(np.log(50) * 10e-9) == pytest.approx(10e-9)
    with pytest.raises(ValueError):
        fit.settle_tau(0)


NETLIST = """* header
* lna_core, extracted by Magic
.subckt lna_core RFIN RFOUT LBIN BASE EMIT COLL TAP VCC VSS VSSO EN IREF THRU
X3 BASE EMIT cap_cmim l=12.8u w=12.8u
X4 RFIN LBIN cap_cmim l=36u w=36u
X5 BASE xamp_gdet EMIT VSS sg13_hv_nmos l=0.45u w=5u
.ends lna_core
* coil
.subckt lna_coil A B l=1n q=10 rdc=0.1
L1 A B {l}
.ends lna_coil
"""


def test_netlist_split_and_cex():
    blocks = split_subcircuits(NETLIST)
    assert sorted(blocks) == ["lna_coil", "lna_core"]
    assert cex_line(blocks["lna_core"]).startswith("X3 BASE EMIT")
    with pytest.raises(BenchError):
        cex_line(blocks["lna_coil"])
    with pytest.raises(BenchError, match="no .ends"):
        split_subcircuits(".subckt open A B\nR1 A B 1\n")


def test_netlist_description():
    assert netlist_description(NETLIST, "lna_core") == "lna_core, extracted by Magic"
    assert netlist_description(NETLIST, "lna_coil") == "coil"
    assert netlist_description(".subckt lna_core A B\n.ends\n", "lna_core") == "no description"
    with pytest.raises(BenchError, match="no subcircuit"):
        netlist_description(NETLIST, "lna_amp")


def test_card_heading_names_corner_and_netlist(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_hot")
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    first, second = card_heading(str(netlist))
    assert first.startswith("* ") and "corner slow_hot (85 C, 1.71 V)" in first
    assert second == f"* to the netlist {netlist} (lna_core, extracted by Magic)"
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(BenchError, match="SIGNOFF_CORNER"):
        card_heading(str(netlist))


def test_deck_body_drops_the_core_and_roots_its_includes():
    text = body("benches/sparam.sp")
    assert "lna_core.spice" not in text
    assert not text.startswith("* sparam")
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes and all(path.startswith("/") for path in includes)


def test_memory_fit_reads_back_fast_slow_and_tau():
    times = np.arange(1, 61) * 1e-9
    fast, slow, tau = 1.2 + 0.6j, -1.5 - 0.1j, 6e-9
    kappas = fast + slow * (1 - np.exp(-times / tau))
    grid = np.geomspace(0.5e-9, 50e-9, 400)
    got_fast, got_slow, got_tau, residual = fit.memory_fit(times, kappas, grid)
    assert got_tau == pytest.approx(tau, rel=0.02)
    assert got_fast == pytest.approx(fast, rel=0.02)
    assert got_slow == pytest.approx(slow, rel=0.02)
    assert residual < 1e-3


def test_memory_fit_rejects_bad_input():
    times = np.arange(1, 11) * 1e-9
    grid = np.geomspace(0.5e-9, 50e-9, 100)
    with pytest.raises(ValueError, match="edge"):
        fit.memory_fit(times, 1 + 0.1 * times / 1e-9 + 0j, grid)
    with pytest.raises(ValueError):
        fit.memory_fit(times[::-1], np.ones(10, dtype=complex), grid)
    with pytest.raises(ValueError):
        fit.memory_fit(times[:3], np.ones(3, dtype=complex), grid)
    broken = np.ones(10, dtype=complex)
    broken[4] = np.nan
    with pytest.raises(ValueError):
        fit.memory_fit(times, broken, grid)


def test_one_db_point_of_a_known_curve():
    levels = np.arange(-20.0, 1.0, 2.0)
    # compression of a cubic with kappa = -1 / A_1dB^2 scale: 20 log10(1 - A^2 / A0^2)
    amplitudes = fit.emf_amplitude(levels)
    squared_at_point = fit.emf_amplitude(-7.0) ** 2 / (1 - 10 ** (-1 / 20))
    compression = 20 * np.log10(1 - amplitudes ** 2 / squared_at_point)
    assert fit.one_db_point(levels, compression) == pytest.approx(-7.0, abs=0.15)
    assert fit.one_db_point(levels, compression - 0.5) < fit.one_db_point(levels, compression)


def test_one_db_point_fails_without_a_crossing():
    levels = np.arange(-20.0, 1.0, 2.0)
    with pytest.raises(ValueError, match="short of 1 dB"):
        fit.one_db_point(levels, -0.01 * np.ones_like(levels))
    with pytest.raises(ValueError, match="lowest"):
        fit.one_db_point(levels, -2 * np.ones_like(levels))


def coil_lines(path):
    """The coil cell and its parameters on each coil instance of a netlist."""
    found = []
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        cells = [word for word in words if word.startswith("lna_coil")]
        if words and words[0].upper().startswith("X") and cells:
            found.append((cells[0], sorted(word for word in words if "=" in word)))
    return sorted(found)


def test_fixture_coils_match_the_macro():
    macro = coil_lines("ip/lna.spice")
    assert len(macro) == 3
    assert coil_lines("benches/model/fixture.sp") == macro


def test_damped_decoupling_read_back():
    omegas = 2 * np.pi * np.array([1e9, 5.8e9])
    plain, damped, resistance = 9.6e-12, 21.6e-12, 1.7
    y = 1j * omegas * plain + 1j * omegas * damped / (1 + 1j * omegas * resistance * damped)
    taus = np.geomspace(1e-13, 1e-9, 2000)
    got = fit.damped_decoupling(omegas, y, taus)
    assert got == pytest.approx((plain, damped, resistance), rel=0.01)
    with pytest.raises(ValueError):
        fit.damped_decoupling(omegas[:1], y[:1], taus)
    with pytest.raises(ValueError):
        fit.damped_decoupling(omegas, np.array([np.nan, 1j]), taus)


def test_through_pole_gives_the_target_at_omega():
    g, c, tau = 0.3, 2e-12, 1e-12
    g_pole, c_pole = fit.through_pole(g, c, OMEGA, tau)
    effective = g_pole + c_pole * 1j * OMEGA / (1 + 1j * OMEGA * tau)
    assert effective == pytest.approx(g + 1j * OMEGA * c, rel=1e-12)
    assert fit.through_pole(g, c, OMEGA, 0.0) == pytest.approx((g, c))
