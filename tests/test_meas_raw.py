import math

import numpy as np
import pytest

from test_meas_support import run_ngspice, write_ascii_raw

from meas.raw import RawError, read_plot, read_raw

TAU = 1e-6
STEP = 1e-6


@pytest.fixture(scope="module")
def rc_folder(tmp_path_factory):
    return run_ngspice("rc.cir", tmp_path_factory.mktemp("rc"))


def step_value(plot, time):
    return np.interp(time, plot["time"], plot["v(out)"])


@pytest.mark.parametrize("raw", ["rc.raw", "rc_ascii.raw"])
def test_rc_step_at_tau(rc_folder, raw):
    plot = read_plot(rc_folder / raw, "transient")
    assert plot.flags == "real"
    assert plot.title == "rc low-pass, tau 1 us, step at 1 us and ac sweep"
    assert plot.variables[:3] == ["time", "v(in)", "v(out)"]
    assert step_value(plot, STEP + TAU) == pytest.approx(1 - 1 / math.e, abs=1e-3)
    assert step_value(plot, STEP + 3 * TAU) == pytest.approx(1 - math.exp(-3), abs=1e-3)
    assert step_value(plot, STEP / 2) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("raw", ["rc.raw", "rc_ascii.raw"])
def test_rc_ac_at_corner(rc_folder, raw):
    plots = read_raw(rc_folder / raw)
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    plot = plots[1]
    assert plot.flags == "complex"
    freq = plot["frequency"]
    assert not np.iscomplexobj(freq)
    assert freq[0] == pytest.approx(1e3)

    corner = 1 / (2 * math.pi * TAU)
    gain = plot["V(OUT)"] / plot["v(in)"]
    at_corner = np.interp(np.log(corner), np.log(freq), gain.real) + \
        1j * np.interp(np.log(corner), np.log(freq), gain.imag)
    assert abs(at_corner) == pytest.approx(1 / math.sqrt(2), rel=2e-3)
    assert math.degrees(np.angle(at_corner)) == pytest.approx(-45, abs=0.3)

    exact = 1 / (1 + 1j * freq * 2 * math.pi * TAU)
    assert np.allclose(gain, exact, rtol=1e-6, atol=1e-9)


def test_binary_and_ascii_agree(rc_folder):
    binary = read_raw(rc_folder / "rc.raw")
    ascii = read_raw(rc_folder / "rc_ascii.raw")
    for left, right in zip(binary, ascii):
        assert left.variables == right.variables
        for name in left.variables:
            assert np.allclose(left[name], right[name], rtol=1e-14, atol=1e-300)


def test_missing_vector_raises(rc_folder):
    plot = read_plot(rc_folder / "rc.raw", "transient")
    with pytest.raises(RawError, match="v\\(nowhere\\)"):
        plot["v(nowhere)"]


def test_plot_choice_must_be_unique(rc_folder):
    with pytest.raises(RawError):
        read_plot(rc_folder / "rc.raw")
    with pytest.raises(RawError):
        read_plot(rc_folder / "rc.raw", "analysis")
    with pytest.raises(RawError):
        read_plot(rc_folder / "rc.raw", "noise")


@pytest.mark.parametrize("raw", ["rc.raw", "rc_ascii.raw"])
@pytest.mark.parametrize("keep", [0.3, 0.9, 0.999])
def test_truncated_copy_raises(rc_folder, tmp_path, raw, keep):
    blob = (rc_folder / raw).read_bytes()
    cut = tmp_path / raw
    cut.write_bytes(blob[:int(len(blob) * keep)])
    with pytest.raises(RawError):
        read_raw(cut)


@pytest.mark.parametrize("raw", ["rc.raw", "rc_ascii.raw"])
def test_last_value_cut_short_raises(rc_folder, tmp_path, raw):
    blob = (rc_folder / raw).read_bytes()
    cut = tmp_path / raw
    cut.write_bytes(blob[:-5])
    with pytest.raises(RawError, match="truncated"):
        read_raw(cut)


@pytest.mark.parametrize("raw", ["rc.raw", "rc_ascii.raw"])
def test_cut_inside_header_raises(rc_folder, tmp_path, raw):
    blob = (rc_folder / raw).read_bytes()
    cut = tmp_path / raw
    cut.write_bytes(blob[:blob.index(b"Variables:\n") + 20])
    with pytest.raises(RawError, match="truncated"):
        read_raw(cut)


@pytest.mark.parametrize("raw", ["rc.raw", "rc_ascii.raw"])
def test_more_points_declared_than_written_raises(rc_folder, tmp_path, raw):
    blob = (rc_folder / raw).read_bytes()
    plot = read_raw(rc_folder / raw)[1]
    declared = f"No. Points: {plot.points}".encode()
    start = blob.rindex(declared)
    changed = blob[:start] + f"No. Points: {plot.points + 1}".encode() + blob[start + len(declared):]
    broken = tmp_path / raw
    broken.write_bytes(changed)
    with pytest.raises(RawError, match="truncated"):
        read_raw(broken)


@pytest.mark.parametrize("raw", ["rc.raw", "rc_ascii.raw"])
@pytest.mark.parametrize("old, new", [
    (b"No. Points:", b"No. Pints:"),
    (b"Flags: real", b"Flags: reel"),
    (b"Flags: real", b"Flags: real complex"),
    (b"No. Variables: 4", b"No. Variables: 3"),
    (b"Plotname:", b"Plot name "),
    (b"\t1\tv(in)", b"\t7\tv(in)"),
])
def test_garbled_header_raises(rc_folder, tmp_path, raw, old, new):
    blob = (rc_folder / raw).read_bytes()
    assert old in blob
    broken = tmp_path / raw
    broken.write_bytes(blob.replace(old, new, 1))
    with pytest.raises(RawError):
        read_raw(broken)


def test_garbled_ascii_value_raises(rc_folder, tmp_path):
    text = (rc_folder / "rc_ascii.raw").read_text()
    marker = "Values:\n 0\t"
    position = text.index(marker) + len(marker)
    broken = tmp_path / "garbled.raw"
    broken.write_text(text[:position] + "0.0e+0x" + text[position + 7:])
    with pytest.raises(RawError, match="garbled"):
        read_raw(broken)


def test_garbled_ascii_index_raises(rc_folder, tmp_path):
    text = (rc_folder / "rc_ascii.raw").read_text()
    assert "\n 1\t" in text
    broken = tmp_path / "garbled.raw"
    broken.write_text(text.replace("\n 1\t", "\n 7\t", 1))
    with pytest.raises(RawError, match="index"):
        read_raw(broken)


def test_empty_file_raises(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawError):
        read_raw(empty)


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        read_raw(tmp_path / "absent.raw")


def test_written_ascii_plots_read_back(tmp_path):
    freq = np.array([1e9, 2e9])
    s21 = np.array([0.5 + 0.25j, -0.125 - 1j])
    path = write_ascii_raw(tmp_path / "two.raw", [
        ("SP Analysis", {"frequency": freq, "s_2_1": s21}),
        ("Transient Analysis", {"time": [0.0, 1e-9, 2e-9], "v(x)": [1.0, -2.0, 3.0]}),
    ])
    sweep, transient = read_raw(path)
    assert sweep.flags == "complex" and transient.flags == "real"
    assert np.array_equal(sweep["S_2_1"], s21)
    assert np.array_equal(sweep["frequency"], freq)
    assert np.array_equal(transient["v(x)"], [1.0, -2.0, 3.0])
