# ----------------------------------------------------------------------------
# measure.py : bench figures from ngspice data files
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from palna.noise import noise_factor_from_density

F0 = 2.44e9
R_PORT = 50.0


class MeasureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------
def read_rows(path):
    """Header names and rows of numbers of a wrdata file written with
    wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no data file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no rows of data")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: rows do not match the {len(names)} columns of its header")
    try:
        values = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row ({error})") from None
    return names, values


def read_table(path, required):
    """Columns of a wrdata file, by name."""
    names, values = read_rows(path)
    table = {name.lower(): values[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in table]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    return table


def dbm(power_watts):
    return 10 * np.log10(power_watts / 1e-3)


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
def window(time, start, stop):
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 16:
        raise MeasureError(f"window {start:.3g} to {stop:.3g} s holds {mask.sum()} points")
    return mask


def fundamental(time, values, start, stop, frequency=F0, points_per_period=64):
    """Complex amplitude at frequency over a whole number of its periods."""
    periods = int(np.floor((stop - start) * frequency + 1e-6))
    if periods < 1:
        raise MeasureError("window shorter than one period")
    window(time, start, stop)
    grid = np.linspace(start, start + periods / frequency, periods * points_per_period + 1)
    samples = np.interp(grid, time, values)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    return 2 * np.trapezoid(samples * phasor, grid) / (grid[-1] - grid[0])


def envelope(time, values, start, stop, frequency=F0, periods=2):
    """Carrier amplitude over consecutive windows of a few periods: (centres, amplitudes)."""
    span = periods / frequency
    count = int(np.floor((stop - start) / span + 1e-9))
    if count < 1:
        raise MeasureError(f"{start:.3g} to {stop:.3g} s holds no window of {periods} periods")
    centres, amplitudes = [], []
    for index in range(count):
        first = start + index * span
        centres.append(first + span / 2)
        amplitudes.append(abs(fundamental(time, values, first, first + span, frequency)))
    return np.array(centres), np.array(amplitudes)


def spur_envelope(time, values, start, stop, low, high, frequency=F0, periods=10, points_per_period=64):
    """Largest tone between low and high, off the harmonics of frequency,
    over consecutive windows of a whole number of its periods: (centres,
    amplitudes)."""
    span = periods / frequency
    count = int(np.floor((stop - start) / span + 1e-9))
    if count < 1:
        raise MeasureError(f"{start:.3g} to {stop:.3g} s holds no window of {periods} periods")
    window(time, start, start + count * span)
    points = periods * points_per_period
    bins = np.arange(points // 2 + 1)
    band = (bins / span >= low) & (bins / span <= high) & (bins % periods != 0)
    if not band.any() or high * span * 2 >= points:
        raise MeasureError(f"no bin between {low:.3g} and {high:.3g} Hz")
    centres, amplitudes = [], []
    for index in range(count):
        first = start + index * span
        grid = first + np.arange(points) * span / points
        spectrum = np.fft.rfft(np.interp(grid, time, values)) * 2 / points
        centres.append(first + span / 2)
        amplitudes.append(float(np.max(np.abs(spectrum[band]))))
    return np.array(centres), np.array(amplitudes)


def settling_time(time, values, edge, stop, final, tolerance_db=1.0, frequency=F0):
    """Time from edge until the carrier amplitude stays within tolerance_db of
    its mean over the window final (start, stop)."""
    target = abs(fundamental(time, values, final[0], final[1], frequency))
    if target <= 0:
        raise MeasureError("no carrier in the final window")
    centres, amplitudes = envelope(time, values, edge, stop, frequency)
    with np.errstate(divide="ignore"):
        error_db = np.abs(20 * np.log10(amplitudes / target))
    outside = np.nonzero(error_db > tolerance_db)[0]
    if outside.size and outside[-1] == len(centres) - 1:
        raise MeasureError(f"the carrier is still {error_db[-1]:.2f} dB off at {centres[-1]:.4g} s")
    if not outside.size:
        return 0.0
    # the end of the last window outside the band
    return float(centres[outside[-1]] + (centres[1] - centres[0]) / 2 - edge) if len(centres) > 1 else 0.0


def mean(time, values, start, stop):
    mask = window(time, start, stop)
    t, v = time[mask], values[mask]
    return np.trapezoid(v, t) / (t[-1] - t[0])


def interpolate_at(target, abscissa, ordinate):
    """Linear interpolation at target, only between two points that bracket it."""
    abscissa = np.asarray(abscissa, dtype=float)
    ordinate = np.asarray(ordinate, dtype=float)
    order = np.argsort(abscissa)
    abscissa, ordinate = abscissa[order], ordinate[order]
    if not abscissa[0] <= target <= abscissa[-1]:
        raise MeasureError(f"{target} is not bracketed by {abscissa.round(3).tolist()}")
    return float(np.interp(target, abscissa, ordinate))


# ----------------------------------------------------------------------------
# Receive noise figure
# ----------------------------------------------------------------------------
def noise_figure_db(inoise, r_source=R_PORT):
    return 10 * np.log10(noise_factor_from_density(inoise, r_source))


# ----------------------------------------------------------------------------
# Transmit plateaus
# ----------------------------------------------------------------------------
def plateau_rows(table, plateaus, gain_ac_db, available_dbm):
    """Output, compression and PAE of each plateau, weakest drive first."""
    if len(plateaus) != len(available_dbm):
        raise MeasureError("one available power is needed for each plateau")
    time = table["time"]
    rows = []
    for (start, stop), p_available in zip(plateaus, available_dbm):
        v_out = fundamental(time, table["v(ant)"], start, stop)
        p_out = abs(v_out) ** 2 / (2 * R_PORT)
        p_in = mean(time, table["v(rfin)"] * table["i(vrfin)"], start, stop)
        p_dc = mean(time, table["pdc"], start, stop)
        if p_dc <= 0:
            raise MeasureError(f"supply power {p_dc:.3g} W is not positive")
        rows.append({
            "available_dbm": p_available,
            "pout_dbm": float(dbm(p_out)),
            "compression_db": float(gain_ac_db + p_available - dbm(p_out)),
            "pae_pct": float(100 * (p_out - p_in) / p_dc),
            "start": start,
            "stop": stop,
        })
    return sorted(rows, key=lambda row: row["available_dbm"])


def peaks(table, row, stress_nodes):
    mask = window(table["time"], row["start"], row["stop"])
    return {name: float(np.max(np.abs(table[column][mask]))) for name, column in stress_nodes}


def interpolated(rows, target_dbm=8.0):
    """Compression and PAE at target_dbm, between two plateaus that bracket it."""
    outputs = [row["pout_dbm"] for row in rows]
    return {
        "compression_db": interpolate_at(target_dbm, outputs, [row["compression_db"] for row in rows]),
        "pae_pct": interpolate_at(target_dbm, outputs, [row["pae_pct"] for row in rows]),
    }


def first_reaching(rows, target_dbm=8.0):
    """The weakest drive whose output reaches target_dbm."""
    for row in rows:
        if row["pout_dbm"] >= target_dbm:
            return row
    raise MeasureError(f"no plateau reaches {target_dbm} dBm")


def plateau_figures(table, plateaus, gain_ac_db, available_dbm, target_dbm=8.0,
                    stress_nodes=()):
    """Output, compression, PAE and LNA stress of a stepped-drive transient.

    plateaus are (start, stop) measuring windows and available_dbm the drive
    of each, in any order. The output is the strongest drive's. Compression
    and PAE are interpolated to target_dbm at the antenna, and stress is taken
    on the weakest drive whose output reaches it.
    """
    rows = plateau_rows(table, plateaus, gain_ac_db, available_dbm)
    figures = {"pout_dbm": rows[-1]["pout_dbm"], **interpolated(rows, target_dbm)}
    if stress_nodes:
        figures.update(peaks(table, first_reaching(rows, target_dbm), stress_nodes))
    return figures


# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------
def mu_factor(s):
    """Edwards-Sinsky mu of S-parameters of shape (..., 2, 2)."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def s_from_table(table):
    needed = [f"s{i}{j}_{part}" for i in (1, 2) for j in (1, 2) for part in ("re", "im")]
    missing = [name for name in needed if name not in table]
    if missing:
        raise MeasureError(f"missing S-parameter columns {', '.join(missing)}")
    s = np.empty(table["frequency"].shape + (2, 2), dtype=complex)
    for i in (1, 2):
        for j in (1, 2):
            s[:, i - 1, j - 1] = table[f"s{i}{j}_re"] + 1j * table[f"s{i}{j}_im"]
    if not np.all(np.isfinite(s)):
        raise MeasureError("S-parameters hold a non-finite value")
    return s
