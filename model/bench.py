"""The model bench: fit model/lna_core.va to the drawn core at one corner, then run both."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas.noise import noise_density_v2, noise_figure_db
from meas.raw import find_plot, read_raw
from meas.settle import enable_edge, settle_after
from meas.tone import tone_phasor
from meas.twotone import two_tone

from . import fit

ROOT = Path(__file__).resolve().parent.parent
OMEGA = 3.6442474e10
FREQ = OMEGA / (2 * np.pi)
PORTS = ("rfin", "lbin", "base", "emit", "coll", "tap", "rfout", "vcc", "vsso")
AMP = ("base", "emit", "coll")
COUPLINGS = (("rfin", "base"), ("rfin", "tap"), ("rfin", "rfout"), ("lbin", "base"), ("lbin", "tap"),
             ("lbin", "rfout"), ("coll", "tap"), ("coll", "rfout"), ("coll", "vcc"))
NOISE_PORTS = ("base", "emit", "coll", "lbin", "rfin", "vcc", "vsso")
COMPRESSION_LEVELS_DBM = (-40, -30, -20)
FIXTURE_FREQS = (1e9, 3.4e9, 5.8e9)
DAMPING_TAUS = np.geomspace(1e-13, 1e-9, 2000)
TWO_TONE_LEVELS_DBM = (-35, -35 + 20 * np.log10(2))
KIT_OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
TROUBLE = re.compile(r"error|abort|timestep too small|singular matrix|no such|unknown", re.I)
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
GM_STEP = 1e-3
TAU_CHARGE = 1e-12
TWO_TONE = dict(f1=5.80e9, f2=5.81e9, t_from=0.05e-6, t_to=0.15e-6)
COMPRESSION_WINDOW = (30e-9, 60e-9)
RAMP = 0.5e-9
STEP_WINDOW_CYCLES = 5
STEP_WINDOWS = np.arange(1.0e-9, 60e-9, 0.5e-9)
ENVELOPE_TAUS = np.geomspace(0.2e-9, 200e-9, 300)
RUNS_AT_ONCE = 2


class BenchError(RuntimeError):
    pass


def report(name, value):
    if not np.isfinite(value):
        raise BenchError(f"{name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the model bench through signoff")
    return value


# netlists

def split_subcircuits(text):
    """Subcircuit blocks of a netlist by name, each with its comment lines above it."""
    blocks = {}
    current, lines = None, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            lines = [line]
        elif current is not None:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                blocks[current] = "\n".join(lines)
                current = None
    if current is not None:
        raise BenchError(f"subcircuit {current} has no .ends")
    return blocks


def cex_line(core_text):
    """The MIM instance between BASE and EMIT in the core's netlist."""
    found = [line for line in core_text.splitlines()
             if re.match(r"^X\S*\s+BASE\s+EMIT\s+cap_cmim\b", line, re.I)]
    if len(found) != 1:
        raise BenchError(f"expected one cap_cmim from BASE to EMIT in lna_core, found {len(found)}")
    return found[0]


def body(deck):
    """A bench deck without its title and without the core's own netlist, includes made absolute."""
    lines = []
    for line in (ROOT / deck).read_text().splitlines()[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1]
            if target == "ip/lna_core.spice":
                continue
            line = f".include {ROOT / target}"
        lines.append(line)
    return "\n".join(lines)


# runs

class Runner:
    def __init__(self, folder, header, osdi):
        self.folder = folder
        self.header = header
        self.osdi = osdi

    def run(self, name, deck_body, netlists, outputs, lines=()):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
        pdk = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        init += [f"osdi {pdk / (kit + '.osdi')}" for kit in KIT_OSDI]
        init.append(f"osdi {self.osdi}")
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
        deck = [f"* model bench: {name}", f".include {self.header}"]
        deck += [f".include {netlist}" for netlist in netlists]
        deck += list(lines) + [deck_body, ".end", ""]
        (folder / "run.sp").write_text("\n".join(deck))
        for output in outputs:
            (folder / output).unlink(missing_ok=True)
        log = folder / "run.log"
        with open(log, "w") as stream:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT).returncode
        text = log.read_text(errors="replace")
        trouble = [line for line in text.splitlines() if TROUBLE.search(line)]
        if status != 0 or trouble:
            raise BenchError(f"{name}: ngspice exited {status}; {trouble[:3]} (see {log})")
        missing = [output for output in outputs if not (folder / output).exists()]
        if missing:
            raise BenchError(f"{name}: ngspice wrote no {', '.join(missing)} (see {log})")
        figures = {}
        for line in text.splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                try:
                    figures[match.group(1).lower()] = float(match.group(2))
                except ValueError:
                    pass
        return folder, figures


def cex_capacitance(runner, netlist_line, netlists):
    line = re.sub(r"^X\S*\s+BASE\s+EMIT", "XCEX TOP 0", netlist_line, flags=re.I)
    deck = "\n".join([line, "VTOP TOP 0 dc 0 ac 1", ".control", "ac lin 1 5.8e9 5.8e9",
                      "write cex.raw i(vtop)", ".endc"])
    folder, _ = runner.run("cex", deck, netlists, ["cex.raw"])
    plot = find_plot(read_raw(folder / "cex.raw"), ["frequency", "i(vtop)"])
    return fit.shunt_capacitance(-plot["i(vtop)"][0], OMEGA)


def noise_outputs(ports=NOISE_PORTS):
    """The fixture's noise outputs in run order: each port's current, then each pair's
    difference, plain and with the second current turned, row by row."""
    outputs = [f"n{port}" for port in ports]
    for row, first in enumerate(ports[:-1]):
        outputs += [f"n{first},{kind}{second}" for second in ports[row + 1:] for kind in "nj"]
    return outputs


def deck_noise_outputs(deck):
    """The outputs of a deck's noise loops, in order, from each foreach and its noise line."""
    outputs, names, variable = [], [], None
    for line in deck.splitlines():
        words = line.split()
        if words[:1] == ["foreach"] and len(words) > 2:
            variable, names = words[1], words[2:]
        elif words[:1] == ["noise"] and variable is not None:
            match = re.fullmatch(rf"v\((?:(\w+),)?\${variable}\)", words[1])
            if not match:
                raise BenchError(f"noise line '{line.strip()}' does not take its output from ${variable}")
            outputs += [f"{match.group(1)},{name}" if match.group(1) else name for name in names]
            variable = None
    return outputs


def noise_matrix(psd, turns, ports=NOISE_PORTS):
    """Correlation matrix <i_a i_b*> of the ports' short-circuit noise currents.

    psd holds the densities named as in noise_outputs, and turns the factor by which
    each port's turned voltage (J) leads its plain one (N), nominally j.
    """
    size = len(ports)
    matrix = np.zeros((size, size), dtype=complex)
    for row, first in enumerate(ports):
        matrix[row, row] = psd[f"n{first}"]
        for column in range(row + 1, size):
            second = ports[column]
            value = fit.cross_spectrum(psd[f"n{first}"], psd[f"n{second}"],
                                       ((-1, psd[f"n{first},n{second}"]),
                                        (-turns[second], psd[f"n{first},j{second}"])))
            matrix[row, column] = value
            matrix[column, row] = np.conj(value)
    return matrix


def noise_parameters(factor):
    """The model's names for a lower Cholesky factor: l11, then l21r, l21i, l22 and so on."""
    parameters = {}
    for row in range(factor.shape[0]):
        for column in range(row):
            parameters[f"l{row + 1}{column + 1}r"] = factor[row, column].real
            parameters[f"l{row + 1}{column + 1}i"] = factor[row, column].imag
        parameters[f"l{row + 1}{row + 1}"] = factor[row, row].real
    return parameters


def fixture(runner, netlists, name):
    deck = body("benches/model/fixture.sp")
    if deck_noise_outputs(deck) != noise_outputs():
        raise BenchError(f"{name}: the fixture's noise loops are not those of {NOISE_PORTS}")
    folder, figures = runner.run(name, deck, netlists, ["fixture_ac.raw", "fixture_noise.raw"])
    plots = read_raw(folder / "fixture_ac.raw")
    if len(plots) != len(PORTS):
        raise BenchError(f"{name}: {len(plots)} AC runs, expected {len(PORTS)}")
    ys = {}
    for point, target in enumerate(FIXTURE_FREQS):
        voltages = np.zeros((len(PORTS), len(PORTS)), dtype=complex)
        currents = np.zeros_like(voltages)
        for run, plot in enumerate(plots):
            if plot.points != len(FIXTURE_FREQS) or abs(plot["frequency"][point].real - target) > 1e3:
                raise BenchError(f"{name}: AC run {run} is not at {FIXTURE_FREQS} Hz")
            for row, port in enumerate(PORTS):
                voltages[row, run] = plot[f"v({port})"][point]
                currents[row, run] = -plot[f"i(vp{port})"][point]
        ys[target] = fit.admittance(voltages, currents)
    band = FIXTURE_FREQS.index(5.8e9)

    spectra = read_raw(folder / "fixture_noise.raw")
    outputs = noise_outputs()
    if len(spectra) != len(outputs):
        raise BenchError(f"{name}: {len(spectra)} noise runs, expected {len(outputs)}")
    psd = {output: float(noise_density_v2(plot, "onoise_spectrum")[0])
           for output, plot in zip(outputs, spectra)}
    turns = {port: plots[PORTS.index(port)][f"v(j{port})"][band] / plots[PORTS.index(port)][f"i(vp{port})"][band]
             for port in NOISE_PORTS[1:]}
    noise = noise_matrix(psd, turns)
    for key in ("ic1_ma", "ivcc_ma", "v_iref_v"):
        if key not in figures:
            raise BenchError(f"{name}: the operating point printed no {key}")
    return ys, noise, figures


def drive(runner, netlists, name):
    folder, _ = runner.run(name, body("benches/model/drive.sp"), netlists, ["drive.raw"])
    plot = find_plot(read_raw(folder / "drive.raw"),
                     ["frequency", "v(out)", "v(emf)", "v(xdut.base)", "v(xdut.emit)"])
    emf = plot["v(emf)"][0]
    return plot["v(out)"][0] / emf, (plot["v(xdut.base)"][0] - plot["v(xdut.emit)"][0]) / emf


def gain(plot, start, stop):
    t = plot["time"]
    return tone_phasor(t, plot["v(out)"], FREQ, start, stop) / tone_phasor(t, plot["v(emf)"], FREQ, start, stop)


def label(level):
    return f"m{-level:g}" if level < 0 else f"p{level:g}"


def tone_plot(runner, deck, netlists, name, level, output):
    """One run of a deck whose source the runner sets to the EMF of level dBm."""
    folder, _ = runner.run(f"{name}_{label(level)}", deck, netlists, [output],
                           [f".param amp={fit.emf_amplitude(level):.9g}"])
    return find_plot(read_raw(folder / output), ["time", "v(emf)", "v(out)"])


def tone_plots(runner, deck, netlists, name, levels, output):
    """tone_plot at each level, two single-thread runs at a time, in the order of levels."""
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        return list(pool.map(lambda level: tone_plot(runner, deck, netlists, name, level, output), levels))


def compression_gains(runner, netlists, name):
    """Steady gains at each level, and the third-order term in short windows after the step."""
    deck = body("benches/model/compress.sp")
    if f"time/{RAMP * 1e9:g}n" not in deck:
        raise BenchError(f"{name}: the compression deck's ramp is not {RAMP * 1e9:g} ns")
    plots = tone_plots(runner, deck, netlists, name, COMPRESSION_LEVELS_DBM, "compress.raw")
    steps = [float(np.max(np.diff(plot["time"]))) for plot in plots]
    if max(steps) > 2.0001e-12:
        raise BenchError(f"{name}: a time step of {max(steps):g} s exceeds 2 ps")
    amplitudes = [fit.emf_amplitude(level) for level in COMPRESSION_LEVELS_DBM]
    gains = [gain(plot, *COMPRESSION_WINDOW) for plot in plots]

    # the highest level against the lowest, window by window after the step
    drive = amplitudes[-1] ** 2 - amplitudes[0] ** 2
    length = STEP_WINDOW_CYCLES / FREQ
    kappas = [(gain(plots[-1], start, start + length) / gain(plots[0], start, start + length) - 1) / drive
              for start in STEP_WINDOWS]
    times = STEP_WINDOWS + length / 2 - RAMP
    return amplitudes, gains, times, np.array(kappas)


def s21_db(runner, netlists, name):
    _, figures = runner.run(name, body("benches/model/s21.sp"), netlists, [])
    if "s21" not in figures:
        raise BenchError(f"{name}: the s21 deck printed no s21")
    return figures["s21"]


def noise_figure(runner, netlists, name):
    folder, _ = runner.run(name, body("benches/noise.sp"), netlists, ["noise.raw"])
    plots = read_raw(folder / "noise.raw")
    spectra = find_plot(plots, ["frequency", "onoise_spectrum"], name_contains="noise spectral density")
    sweep = find_plot(plots, ["frequency", "v(out)", "v(emf)"], name_contains="ac analysis")
    transfer = sweep["v(out)"][0] / sweep["v(emf)"][0]
    return noise_figure_db(noise_density_v2(spectra, "onoise_spectrum")[0], transfer, 50.0, 290.0)


def wake_settle(runner, netlists, name):
    folder, _ = runner.run(name, body("benches/model/wake.sp"), netlists, ["wake.raw"])
    plot = find_plot(read_raw(folder / "wake.raw"), ["time", "v(en)", "i(l.xdut.xle.l1)"])
    time = plot["time"]
    start = enable_edge(time, plot["v(en)"])
    return settle_after(time, plot["i(l.xdut.xle.l1)"], start, 0.02, None)


def two_tone_iip3(runner, netlists, name):
    """IIP3 at -35 dBm a tone and the third-order slope from there to 6 dB more."""
    deck = body("benches/model/twotone_level.sp")
    plots = tone_plots(runner, deck, netlists, name, TWO_TONE_LEVELS_DBM, "twotone.raw")
    low, high = [two_tone(plot["time"], plot["v(emf)"], plot["v(out)"], **TWO_TONE) for plot in plots]
    slope = (high["pim3_dbm"] - low["pim3_dbm"]) / (high["pin_dbm"] - low["pin_dbm"])
    return low["iip3_dbm"], slope


# the model's parameters

def linear_parameters(ys, noise, figures, settle):
    y = ys[5.8e9]
    index = {port: PORTS.index(port) for port in PORTS}

    def element(a, b):
        return -y[index[a], index[b]]

    def shunt(port):
        return y[index[port]].sum()

    parameters = {}
    for name, (a, b) in {"bin": ("rfin", "lbin"), "bout": ("tap", "rfout"), "m": ("coll", "vsso")}.items():
        resistance, capacitance = fit.series_rc(element(a, b), OMEGA)
        parameters["r" + name], parameters["c" + name] = resistance, capacitance

    # Cdd beside its damping branch, from VCC to VSSO at both frequencies
    decoupling = [-ys[freq][index["vcc"], index["vsso"]] for freq in FIXTURE_FREQS]
    parameters["cdd"], parameters["cdamp"], parameters["rdamp"] = fit.damped_decoupling(
        2 * np.pi * np.array(FIXTURE_FREQS), decoupling, DAMPING_TAUS)
    parameters["rdd"] = 0.0

    # VSSO's own path to VSS is what is left of its row
    rgnd, cgnd = fit.series_rc(shunt("vsso"), OMEGA)
    parameters["rgnd"], parameters["cgnd"] = rgnd, cgnd

    # pins: what is left of each row once the couplings are taken out
    parameters["crfin"] = fit.shunt_capacitance(shunt("rfin"), OMEGA)
    parameters["crfout"] = fit.shunt_capacitance(shunt("rfout"), OMEGA)
    parameters["ctap"] = fit.shunt_capacitance(shunt("tap"), OMEGA)
    parameters["cvcc"] = fit.shunt_capacitance(shunt("vcc"), OMEGA)
    parameters["rlbin"], parameters["clbin"] = fit.series_rc(shunt("lbin"), OMEGA)

    # wiring couplings, as capacitances
    amp = y[np.ix_([index[p] for p in AMP], [index[p] for p in AMP])].copy()
    for a, b in COUPLINGS:
        capacitance = element(a, b).imag / OMEGA
        parameters[f"k_{a}_{b}"] = capacitance
        for port in (a, b):
            if port in AMP:
                amp[AMP.index(port), AMP.index(port)] -= 1j * OMEGA * capacitance

    # Q1 and Q2: gm is COLL's transadmittance from BASE; the rest of the block is nodal
    amp[2, 2] -= element("coll", "vsso")
    gm = amp[2, 0]
    amp -= gm * np.array([[0, 0, 0], [-1, 1, 0], [1, -1, 0]])
    for row, a in enumerate("bec"):
        for column, b in enumerate("bec"):
            parameters[f"g{a}{b}"] = amp[row, column].real
            parameters[f"c{a}{b}"] = amp[row, column].imag / OMEGA
    # one pole gives gm's phase at w0: gm = gm1 / (1 + j w0 tau_gm)
    inverse = 1 / gm
    if not inverse.imag > 0:
        raise BenchError(f"gm {gm} does not lag, so one pole cannot give its phase")
    parameters["gm1"] = 1 / inverse.real
    parameters["tau_gm"] = inverse.imag * parameters["gm1"] / OMEGA

    parameters.update(noise_parameters(fit.cholesky(noise)))

    parameters["ic1"] = figures["ic1_ma"] * 1e-3
    parameters["ivcc"] = max(-figures["ivcc_ma"] * 1e-3, 0.0)
    parameters["riref"] = figures["v_iref_v"] / 100e-6
    parameters["tau"] = fit.settle_tau(settle)
    parameters["ven"] = float(environment("SIGNOFF_VDD")) / 2
    parameters["w0"] = OMEGA
    return parameters


def netlist_description(text, name):
    """The comment line right above a subcircuit of a netlist, without its star."""
    previous = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1:2] == [name]:
            break
        previous = line
    else:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    if previous is None or not previous.startswith("*"):
        return "no description"
    return previous.lstrip("*").strip()


def card_heading(netlist):
    """The card's first lines: the corner and the netlist it was fitted to."""
    corner, temp, vdd = (environment(name) for name in ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD"))
    path = Path(netlist).resolve()
    description = netlist_description(path.read_text(), "lna_core")
    if path.is_relative_to(ROOT):
        path = path.relative_to(ROOT)
    return [f"* lna_core as model/lna_core.va, fitted by model/bench.py at corner {corner} ({temp} C, {vdd} V)",
            f"* to the netlist {path} ({description})"]


def model_card(parameters, path, heading):
    lines = list(heading) + [".model lna_core_fit lna_core_va"]
    lines += [f"+ {name}={value:.9g}" for name, value in sorted(parameters.items())]
    # THRU only gates the detune switch, which is off in gain mode, where its off
    # capacitance is part of the fitted admittance, so the model leaves it open
    lines += [".subckt lna_core RFIN RFOUT LBIN BASE EMIT COLL TAP VCC VSS VSSO EN IREF THRU",
              "NCORE RFIN RFOUT LBIN BASE EMIT COLL TAP VCC VSS VSSO EN IREF lna_core_fit",
              ".ends lna_core", ""]
    path.write_text("\n".join(lines))


def setup():
    """The run folder, the model compiled into it, and the netlists of both sides."""
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = Path(environment("SIGNOFF_NETLIST"))

    osdi = folder / "lna_core.osdi"
    built = subprocess.run(["openvaf", str(ROOT / "model/lna_core.va"), "-o", str(osdi)],
                           capture_output=True, text=True)
    if built.returncode != 0 or not osdi.exists():
        raise BenchError(f"openvaf failed: {built.stdout[-500:]} {built.stderr[-500:]}")

    blocks = split_subcircuits(netlist.read_text())
    for needed in ("lna_core", "lna_coil", "lna_coil_tap"):
        if needed not in blocks:
            raise BenchError(f"$SIGNOFF_NETLIST holds no subcircuit {needed}")
    coils = folder / "coils.spice"
    coils.write_text("\n".join(text for name, text in blocks.items() if name != "lna_core") + "\n")
    card = folder / "lna_core_model.spice"
    return Runner(folder, header, osdi), [str(netlist)], [str(coils), str(card)], card, blocks


def fit_linear(runner, transistors, card, blocks):
    """Fit the small-signal, noise and bias parameters at this corner and write a card without
    third-order terms."""
    ys, noise, figures = fixture(runner, transistors, "transistors_fixture")
    found = dict(y=ys[5.8e9], noise=noise)
    found["cex"] = cex_capacitance(runner, cex_line(blocks["lna_core"]), [])
    found["settle"] = wake_settle(runner, transistors, "transistors_wake")
    parameters = linear_parameters(ys, noise, figures, found["settle"])
    model_card(parameters, card, card_heading(transistors[0]))
    return parameters, found


def fit_model(runner, transistors, model, card, blocks):
    """Fit every parameter from the drawn core at this corner and write the model card."""
    parameters, found = fit_linear(runner, transistors, card, blocks)
    amplitudes, gains, step_times, step_kappas = compression_gains(runner, transistors,
                                                                  "transistors_compress")
    found["gains"] = gains
    found["kappa"], found["growth"], _ = fit.compression(amplitudes, gains)
    fast, slow, tau_envelope, found["misfit"] = fit.memory_fit(step_times, step_kappas, ENVELOPE_TAUS)
    found.update(fast=fast, slow=slow)

    # the third-order terms from the model's own sensitivity of gain to gm
    heading = card_heading(transistors[0])
    gain, vbe = drive(runner, model, "model_drive")
    model_card(dict(parameters, gm1=parameters["gm1"] * (1 + GM_STEP)), card, heading)
    gain_stepped, _ = drive(runner, model, "model_drive_stepped")
    gm = parameters["gm1"] / (1 + 1j * OMEGA * parameters["tau_gm"])
    sensitivity = np.log(gain_stepped / gain) / (gm * GM_STEP)
    cubic = fit.cubic_coefficients(fast, vbe, sensitivity, OMEGA)
    envelope = fit.cubic_coefficients(slow, vbe, sensitivity, OMEGA, weight=0.5)
    parameters["gm3"], parameters["cm3"] = fit.through_pole(*cubic, OMEGA, TAU_CHARGE)
    parameters["gms"], parameters["cms"] = fit.through_pole(*envelope, OMEGA, TAU_CHARGE)
    parameters["tau_charge"] = TAU_CHARGE
    parameters["tau_envelope"] = tau_envelope
    model_card(parameters, card, heading)
    return parameters, found


def report_parameters(parameters, found):
    y = found["y"]
    c_total = -y[PORTS.index("base"), PORTS.index("emit")].imag / OMEGA
    gm = parameters["gm1"] / (1 + 1j * OMEGA * parameters["tau_gm"])
    report("gm_ms", abs(gm) * 1e3)
    report("gm_phase_deg", np.degrees(np.angle(gm)))
    report("ct_ff", c_total * 1e15)
    report("cex_ff", found["cex"] * 1e15)
    report("cin_ff", (c_total - found["cex"]) * 1e15)
    report("k_cin", (c_total - found["cex"]) / c_total)
    report("kappa_fast_mag", abs(found["fast"]))
    report("kappa_slow_mag", abs(found["slow"]))
    report("tau_envelope_ns", parameters["tau_envelope"] * 1e9)
    report("envelope_misfit", found["misfit"])
    report("ic1_ma", parameters["ic1"] * 1e3)
    report("tau_ns", parameters["tau"] * 1e9)
    report("cm_ff", parameters["cm"] * 1e15)
    report("rm_ohm", parameters["rm"])


def main():
    runner, transistors, model, card, blocks = setup()
    parameters, found = fit_model(runner, transistors, model, card, blocks)
    kappa, gains, y, noise = found["kappa"], found["gains"], found["y"], found["noise"]

    # the drawn core's own figures
    s21_transistors = s21_db(runner, transistors, "transistors_sparam")
    nf_transistors = noise_figure(runner, transistors, "transistors_noise")
    iip3_transistors, slope_transistors = two_tone_iip3(runner, transistors, "transistors_twotone")

    # the model through the same decks
    ys_model, noise_model, _ = fixture(runner, model, "model_fixture")
    y_model = ys_model[5.8e9]
    s21_model = s21_db(runner, model, "model_sparam")
    nf_model = noise_figure(runner, model, "model_noise")
    model_amplitudes, model_gains, _, _ = compression_gains(runner, model, "model_compress")
    kappa_model, _, _ = fit.compression(model_amplitudes, model_gains)
    settle_model = wake_settle(runner, model, "model_wake")
    iip3_model, slope_model = two_tone_iip3(runner, model, "model_twotone")

    # figures
    report("iip3_dbm", iip3_model)
    report("s21_err_db", abs(s21_model - s21_transistors))
    report("iip3_err_db", iip3_model - iip3_transistors)
    report("s21_model_db", s21_model)
    report("s21_transistor_db", s21_transistors)
    report("iip3_transistor_dbm", iip3_transistors)
    report("im3_slope_model", slope_model)
    report("im3_slope_transistor", slope_transistors)
    report("iip3_compression_dbm", fit.iip3_from_kappa_dbm(kappa))
    report("compression_20dbm_db", 20 * np.log10(abs(gains[-1] / gains[0])))
    report("compression_20dbm_deg", np.degrees(np.angle(gains[-1] / gains[0])))
    report("compression_growth_db", found["growth"][-1])
    report("compression_model_err_pct", 100 * abs(kappa_model / kappa - 1))
    report("kappa_steady_err_pct", 100 * abs((found["fast"] + found["slow"]) / kappa - 1))
    report("nf_model_db", nf_model)
    report("nf_transistor_db", nf_transistors)
    report("nf_err_db", nf_model - nf_transistors)
    amp = [PORTS.index(p) for p in AMP]
    report("y_fit_err_pct", 100 * np.max(np.abs(y_model[np.ix_(amp, amp)] - y[np.ix_(amp, amp)]))
           / np.max(np.abs(y[np.ix_(amp, amp)])))
    report("noise_fit_err_pct", 100 * np.max(np.abs(noise_model - noise)) / np.max(np.abs(noise)))
    report("wake_ic_transistor_ns", found["settle"] * 1e9)
    report("wake_ic_model_ns", settle_model * 1e9)
    report_parameters(parameters, found)


def main_linear():
    """The small-signal model alone, against the transistors' S21: a short run that still fits
    the model to the drawn core, for a fault that moves the model's bias."""
    runner, transistors, model, card, blocks = setup()
    parameters, found = fit_linear(runner, transistors, card, blocks)
    s21_transistors = s21_db(runner, transistors, "transistors_sparam")
    s21_model = s21_db(runner, model, "model_sparam")
    report("ic1_ma", parameters["ic1"] * 1e3)
    report("s21_err_db", abs(s21_model - s21_transistors))
    report("s21_model_db", s21_model)
    report("s21_transistor_db", s21_transistors)
    report("tau_ns", parameters["tau"] * 1e9)


def run(entry):
    try:
        entry()
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    entries = {(): main, ("linear",): main_linear}
    arguments = tuple(sys.argv[1:])
    if arguments not in entries:
        print(f"model bench: usage: python3 -m model.bench [linear], not {' '.join(arguments)}", file=sys.stderr)
        sys.exit(2)
    run(entries[arguments])
