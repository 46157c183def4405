# ----------------------------------------------------------------------------
# network.py : ABCD algebra, lossy passives and transducer gain
# ----------------------------------------------------------------------------
import numpy as np

F0 = 2.44e9
BAND = (2.40e9, 2.4835e9)
Z0_PORT = 50.0
COIL_Q = 10.0

# MIM array: unit plates of at most 0.5 pF, each with its plate and via
# resistance, plus one routing stub for the whole array
MIM_DENSITY = 2.0e-15                  # F per um^2
MIM_EDGE_UM = 0.15                     # drawn-to-effective width growth
MIM_UNIT_MAX = 0.5e-12                 # largest unit plate
MIM_UNIT_OHM = 0.15                    # one unit plate, both plates and vias
MIM_STUB_OHM = 0.30                    # feed to the array


# ----------------------------------------------------------------------------
# Lossy passives as functions of value
# ----------------------------------------------------------------------------
def coil_resistance(inductance, q=COIL_Q, f_ref=F0):
    """Series resistance of a coil whose Q is q at f_ref; the same at every frequency."""
    return 2 * np.pi * f_ref * inductance / q


def mim_units(capacitance):
    return max(1, int(np.ceil(capacitance / MIM_UNIT_MAX - 1e-9)))


def mim_resistance(capacitance):
    """Plate resistance of a MIM array of the given value."""
    return MIM_UNIT_OHM / mim_units(capacitance) + MIM_STUB_OHM


def mim_layout(capacitance):
    """Square unit plates (side in um, count) that give the capacitance."""
    units = mim_units(capacitance)
    side = np.sqrt(capacitance / units / MIM_DENSITY) - MIM_EDGE_UM
    return round(float(side), 2), units


def z_coil(f, inductance, q=COIL_Q):
    return coil_resistance(inductance, q) + 1j * 2 * np.pi * f * inductance


def z_mim(f, capacitance):
    return mim_resistance(capacitance) + 1 / (1j * 2 * np.pi * f * capacitance)


# ----------------------------------------------------------------------------
# ABCD matrices, shape (..., 2, 2)
# ----------------------------------------------------------------------------
def series(z):
    z = np.asarray(z, dtype=complex)
    one = np.ones_like(z)
    return np.stack([np.stack([one, z], -1), np.stack([0 * one, one], -1)], -2)


def shunt(y):
    y = np.asarray(y, dtype=complex)
    one = np.ones_like(y)
    return np.stack([np.stack([one, 0 * one], -1), np.stack([y, one], -1)], -2)


def cascade(*matrices):
    total = matrices[0]
    for matrix in matrices[1:]:
        total = total @ matrix
    return total


def input_impedance(abcd, z_load):
    """Impedance into port 1 with z_load on port 2."""
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return (a * z_load + b) / (c * z_load + d)


def output_impedance(abcd, z_source):
    """Impedance into port 2 with z_source on port 1."""
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return (d * z_source + b) / (c * z_source + a)


def transducer_gain(abcd, z_source, z_load):
    """Power into z_load over the power available from z_source.

    The ABCD form of 4 R_G R_L |Z21|^2 / |(Z22 + Z_L)(Z_in + Z_G)|^2, which
    also holds for a network with no Z matrix (a bare series element).
    """
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    denominator = a * z_load + b + c * z_source * z_load + d * z_source
    return 4 * np.real(z_source) * np.real(z_load) / np.abs(denominator) ** 2


def abcd_from_s(s, z0=Z0_PORT):
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)


def s_from_abcd(abcd, z0=Z0_PORT):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    denominator = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / denominator
    s12 = 2 * (a * d - b * c) / denominator
    s21 = 2 / denominator
    s22 = (-a + b / z0 - c * z0 + d) / denominator
    return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


def mismatch_loss_db(z_load, z_source):
    """Mismatch loss (5.12) between a generator and a load, in dB."""
    return 10 * np.log10(np.abs(z_source + z_load) ** 2 / (4 * np.real(z_source) * np.real(z_load)))


def db10(x):
    return 10 * np.log10(x)
