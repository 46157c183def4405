# ----------------------------------------------------------------------------
# noise.py : noise correlation matrices and noise parameters
# ----------------------------------------------------------------------------
# Chain (ABCD) form: a noisy two-port is its noiseless ABCD matrix with a noise
# voltage and a noise current at its input, and C holds their correlation
# normalised to 4 k T0 per hertz (Hillbrand and Russer).
import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


class NoiseFitError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Sources of passive elements
# ----------------------------------------------------------------------------
def series_noise(z, temperature):
    """A series impedance: a voltage source of 4 k T Re(Z)."""
    z = np.asarray(z, dtype=complex)
    c = np.zeros(z.shape + (2, 2), dtype=complex)
    c[..., 0, 0] = np.real(z) * temperature / T0
    return c


def shunt_noise(y, temperature):
    """A shunt admittance: a current source of 4 k T Re(Y)."""
    y = np.asarray(y, dtype=complex)
    c = np.zeros(y.shape + (2, 2), dtype=complex)
    c[..., 1, 1] = np.real(y) * temperature / T0
    return c


def from_parameters(fmin, rn, yopt):
    """Chain correlation matrix of a two-port with noise parameters."""
    fmin = np.asarray(fmin, dtype=float)
    yopt = np.asarray(yopt, dtype=complex)
    c = np.zeros(yopt.shape + (2, 2), dtype=complex)
    c[..., 0, 0] = rn
    c[..., 0, 1] = (fmin - 1) / 2 - rn * np.conj(yopt)
    c[..., 1, 0] = (fmin - 1) / 2 - rn * yopt
    c[..., 1, 1] = rn * np.abs(yopt) ** 2
    return c


def to_parameters(c):
    """Fmin, Rn and Yopt of a chain correlation matrix."""
    rn = np.real(c[..., 0, 0])
    gopt_squared = np.real(c[..., 1, 1]) / rn - (np.imag(c[..., 0, 1]) / rn) ** 2
    yopt = np.sqrt(np.maximum(gopt_squared, 0)) + 1j * np.imag(c[..., 0, 1]) / rn
    fmin = 1 + 2 * (np.real(c[..., 0, 1]) + rn * np.real(yopt))
    return fmin, rn, yopt


# ----------------------------------------------------------------------------
# Cascade and noise factor
# ----------------------------------------------------------------------------
def cascade(abcd_first, c_first, c_second):
    """Correlation matrix of the first two-port followed by the second."""
    return c_first + abcd_first @ c_second @ np.conj(np.swapaxes(abcd_first, -1, -2))


def noise_factor(c, z_source):
    """F of a two-port driven from z_source held at T0."""
    z_source = np.asarray(z_source, dtype=complex)
    total = (np.real(c[..., 0, 0])
             + 2 * np.real(np.conj(z_source) * c[..., 0, 1])
             + np.abs(z_source) ** 2 * np.real(c[..., 1, 1]))
    return 1 + total / np.real(z_source)


def noise_factor_from_density(inoise, r_source):
    """F from the input-referred noise density with the source resistor silent.

    The source's own noise is taken at T0, whatever the circuit's temperature.
    """
    if not np.isfinite(inoise) or inoise <= 0:
        raise ValueError(f"input noise density {inoise!r} is not a positive number")
    if r_source <= 0:
        raise ValueError(f"source resistance {r_source!r} is not positive")
    return 1 + inoise ** 2 / (4 * BOLTZMANN * T0 * r_source)


# ----------------------------------------------------------------------------
# Lane fit
# ----------------------------------------------------------------------------
def lane_fit(z_sources, factors):
    """Fmin, Rn, Yopt from noise factors measured at several source impedances.

    F = A + B Gs + (C + B Bs^2 + D Bs) / Gs with A = Fmin - 2 Rn Gopt, B = Rn,
    C = Rn |Yopt|^2, D = -2 Rn Bopt, solved by least squares.
    """
    z_sources = np.asarray(z_sources, dtype=complex)
    factors = np.asarray(factors, dtype=float)
    if z_sources.shape != factors.shape or z_sources.size < 4:
        raise NoiseFitError("a Lane fit needs at least four source impedances, one factor each")
    if np.any(factors < 1) or np.any(np.real(z_sources) <= 0):
        raise NoiseFitError("noise factors must be at least 1 and source resistances positive")
    y = 1 / z_sources
    g, b = np.real(y), np.imag(y)
    matrix = np.column_stack([np.ones_like(g), g + b ** 2 / g, 1 / g, b / g])
    (a_term, rn, c_term, d_term), *_ = np.linalg.lstsq(matrix, factors, rcond=None)
    bopt = -d_term / (2 * rn)
    gopt_squared = c_term / rn - bopt ** 2
    if rn <= 0 or gopt_squared <= 0:
        raise NoiseFitError(f"the fit is not physical (Rn = {rn:.3g}, Gopt^2 = {gopt_squared:.3g})")
    gopt = np.sqrt(gopt_squared)
    fmin = a_term + 2 * rn * gopt
    return float(fmin), float(rn), complex(gopt, bopt)
