"""Parameters of the behavioural model from small-signal, noise and compression runs."""

import numpy as np

BOLTZMANN = 1.380649e-23
CONDITION_LIMIT = 1e6
SLOPE_TOLERANCE_DB = 1.0


def admittance(voltages, currents):
    """Y from port voltages and the currents into the device, one column a run."""
    voltages = np.asarray(voltages, dtype=complex)
    currents = np.asarray(currents, dtype=complex)
    if voltages.ndim != 2 or voltages.shape[0] != voltages.shape[1] or voltages.shape != currents.shape:
        raise ValueError(f"need square voltage and current matrices of one shape, got "
                         f"{voltages.shape} and {currents.shape}")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(currents))):
        raise ValueError("port voltages or currents hold NaN or infinity")
    condition = np.linalg.cond(voltages)
    if not condition < CONDITION_LIMIT:
        raise ValueError(f"the port drives are not independent (condition number {condition:.3g})")
    return currents @ np.linalg.inv(voltages)


def series_rc(y, omega):
    """Series R and C with the admittance y at omega."""
    if y == 0 or not np.isfinite(y):
        raise ValueError(f"admittance {y} has no series R-C equivalent")
    z = 1 / complex(y)
    if not z.imag < 0:
        raise ValueError(f"admittance {y} is not capacitive")
    resistance = z.real
    if resistance < 0:
        raise ValueError(f"admittance {y} gives a negative series resistance")
    return resistance, -1 / (omega * z.imag)


def shunt_capacitance(y, omega):
    capacitance = complex(y).imag / omega
    if capacitance < 0:
        raise ValueError(f"shunt admittance {y} is inductive")
    return capacitance


def cross_spectrum(psd_x, psd_y, combinations):
    """<x y*> from the densities of x and y and of x + a y for two known complex a.

    combinations holds two pairs (a, density of x + a y). Each gives
    Re(conj(a) <x y*>) = (density - psd_x - |a|^2 psd_y) / 2, and the two a must
    lie well apart in phase for both parts to follow.
    """
    (first, psd_first), (second, psd_second) = combinations
    first, second = complex(first), complex(second)
    values = [psd_x, psd_y, psd_first, psd_second]
    if not all(np.isfinite(v) and v >= 0 for v in values):
        raise ValueError(f"noise densities must be finite and not negative, got {values}")
    rows = np.array([[first.real, first.imag], [second.real, second.imag]])
    if not abs(np.linalg.det(rows)) > 0.1 * abs(first) * abs(second):
        raise ValueError(f"the combinations {first} and {second} are too close in phase")
    rests = [(psd - psd_x - abs(a) ** 2 * psd_y) / 2
             for a, psd in ((first, psd_first), (second, psd_second))]
    real, imag = np.linalg.solve(rows, rests)
    return complex(real, imag)


def cholesky(matrix):
    """Lower factor L of a Hermitian, positive definite noise matrix, L L^H = matrix."""
    matrix = np.asarray(matrix, dtype=complex)
    if not np.allclose(matrix, matrix.conj().T, rtol=1e-9, atol=0):
        raise ValueError("noise matrix is not Hermitian")
    try:
        return np.linalg.cholesky(matrix)
    except np.linalg.LinAlgError as error:
        raise ValueError("noise matrix is not positive definite") from error


def emf_amplitude(dbm, resistance=50.0):
    """Peak EMF of a source that makes dbm available into a matched load."""
    return 2 * np.sqrt(2 * resistance * 1e-3 * 10 ** (dbm / 10))


def rising_series(keys, values, least, what, each):
    """Positive, rising real keys with one finite complex value each."""
    keys = np.asarray(keys, dtype=float)
    values = np.asarray(values, dtype=complex)
    if keys.ndim != 1 or keys.shape != values.shape or keys.size < least:
        raise ValueError(f"need {least} {what} or more, with one {each} each")
    if not (np.all(np.isfinite(keys)) and np.all(np.isfinite(values))):
        raise ValueError(f"{what} or their {each}s hold NaN or infinity")
    if np.any(np.diff(keys) <= 0) or keys[0] <= 0:
        raise ValueError(f"{what} must be positive and rising")
    return keys, values


def compression(amplitudes, gains, tolerance_db=SLOPE_TOLERANCE_DB):
    """Third-order term kappa of G(A) = G0 (1 + kappa A^2) from gains at rising EMF amplitudes.

    Each level is referred to the lowest. The change of gain must grow with A^2, within
    tolerance_db for each step, or the run measured something else (numerics, clipping).
    """
    amplitudes, gains = rising_series(amplitudes, gains, 3, "levels", "gain")
    if np.any(gains == 0):
        raise ValueError("a gain is zero")

    drive = amplitudes[1:] ** 2 - amplitudes[0] ** 2
    change = gains[1:] / gains[0] - 1
    if np.any(change == 0):
        raise ValueError("the gain did not change between levels")
    growth_db = 10 * np.log10(np.abs(change[1:]) / np.abs(change[:-1]))
    expected_db = 10 * np.log10(drive[1:] / drive[:-1])
    error_db = growth_db - expected_db
    if np.any(np.abs(error_db) > tolerance_db):
        raise ValueError(f"compression grew by {np.round(growth_db, 2).tolist()} dB where a cubic "
                         f"gives {np.round(expected_db, 2).tolist()} dB")
    kappa = complex(np.sum(change * drive) / np.sum(drive ** 2))
    return kappa, growth_db, expected_db


def iip3_from_kappa_dbm(kappa, resistance=50.0):
    """IIP3, available power per tone, of a memoryless cubic whose gain moves by kappa A^2."""
    if kappa == 0 or not np.isfinite(kappa):
        raise ValueError(f"third-order term {kappa} gives no intercept")
    amplitude_squared = 1 / abs(kappa)
    return float(10 * np.log10(amplitude_squared / (8 * resistance) / 1e-3))


def cubic_coefficients(kappa, vbe_per_emf, gain_sensitivity, omega, weight=0.75):
    """gm3 and cm3 that move the gain by kappa A^2.

    At the fundamental the cubic adds (3/4) |vbe|^2 (gm3 + j omega cm3) to gm, and
    gain_sensitivity is d(ln G)/d(gm) of the whole amplifier. A term vbe times
    vbe's squared envelope adds half of |vbe|^2 instead (weight 1/2).
    """
    if vbe_per_emf == 0 or gain_sensitivity == 0:
        raise ValueError("zero drive or zero sensitivity")
    cubic = complex(kappa) / (weight * abs(vbe_per_emf) ** 2 * complex(gain_sensitivity))
    return cubic.real, cubic.imag / omega


def settle_tau(settle_time, band=0.02):
    """Time constant of a first-order rise that enters band of its final value at settle_time."""
    if not settle_time > 0:
        raise ValueError(f"settling time must be positive, got {settle_time:g}")
    return settle_time / np.log(1 / band)


def memory_fit(times, kappas, taus):
    """Fast and slow third-order terms and the slow term's time constant.

    After a tone steps on at t = 0 the third-order term reads
    kappa(t) = fast + slow (1 - exp(-t / tau)): the fast part follows the RF
    waveform and the slow part an envelope with one time constant. fast and slow
    are complex and fitted by least squares at each tau of the given grid.
    """
    times, kappas = rising_series(times, kappas, 4, "windows", "kappa")
    taus = np.asarray(taus, dtype=float)
    if taus.size < 3 or np.any(taus <= 0):
        raise ValueError("need a grid of three or more positive time constants")

    best = None
    for tau in taus:
        basis = np.column_stack([np.ones_like(times), 1 - np.exp(-times / tau)])
        coefficients, *_ = np.linalg.lstsq(basis.astype(complex), kappas, rcond=None)
        residual = float(np.sum(np.abs(basis @ coefficients - kappas) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, coefficients)
    residual, tau, (fast, slow) = best
    if tau in (taus[0], taus[-1]):
        raise ValueError(f"the best time constant {tau:g} s lies on the edge of the grid")
    scale = float(np.sum(np.abs(kappas - kappas.mean()) ** 2))
    return complex(fast), complex(slow), float(tau), residual / scale if scale > 0 else 0.0


def one_db_point(levels, compression_db):
    """Input level where the gain has fallen by 1 dB, interpolated between levels."""
    levels = np.asarray(levels, dtype=float)
    compression_db = np.asarray(compression_db, dtype=float)
    below = np.flatnonzero(compression_db <= -1.0)
    if below.size == 0:
        raise ValueError(f"the gain falls by at most {-compression_db.min():.3g} dB, short of 1 dB")
    last = int(below[0])
    if last == 0:
        raise ValueError("the gain is 1 dB down at the lowest level already")
    low, high = compression_db[last - 1], compression_db[last]
    return float(levels[last - 1] + (-1.0 - low) / (high - low) * (levels[last] - levels[last - 1]))


def damped_decoupling(omegas, admittances, taus):
    """C, and Cd with Rd in series beside it, from admittances at two or more frequencies.

    y = j w C + j w Cd / (1 + j w Rd Cd); for each time constant Rd Cd of the grid, C and
    Cd follow by least squares, and the best fit is kept.
    """
    omegas = np.asarray(omegas, dtype=float)
    admittances = np.asarray(admittances, dtype=complex)
    if omegas.size < 2 or omegas.shape != admittances.shape or np.any(omegas <= 0):
        raise ValueError("need admittances at two or more positive frequencies")
    if not np.all(np.isfinite(admittances)):
        raise ValueError("admittances hold NaN or infinity")
    best = None
    for tau in np.asarray(taus, dtype=float):
        basis = np.column_stack([1j * omegas, 1j * omegas / (1 + 1j * omegas * tau)])
        stacked = np.vstack([basis.real, basis.imag])
        target = np.concatenate([admittances.real, admittances.imag])
        (plain, damped), *_ = np.linalg.lstsq(stacked, target, rcond=None)
        residual = float(np.sum((stacked @ [plain, damped] - target) ** 2))
        if plain > 0 and damped > 0 and (best is None or residual < best[0]):
            best = (residual, tau, plain, damped)
    if best is None:
        raise ValueError("no time constant of the grid gives positive capacitances")
    residual, tau, plain, damped = best
    if tau in (taus[0], taus[-1]):
        raise ValueError(f"the damping time constant {tau:g} s lies on the edge of the grid")
    return plain, damped, tau / damped


def through_pole(conductance, charge, omega, tau):
    """Conductance and charge that give g + j w c at omega when the charge's d/dt
    passes a pole, j w / (1 + j w tau), as the model computes it."""
    target = complex(conductance, omega * charge)
    scale = 1 + (omega * tau) ** 2
    charge_through = target.imag * scale / omega
    return target.real - charge_through * omega ** 2 * tau / scale, charge_through
