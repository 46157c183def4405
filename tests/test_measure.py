# ----------------------------------------------------------------------------
# test_measure.py : plateau power, PAE, stress and mu
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from palna import measure

F0 = measure.F0
STEP = 5e-12
PLATEAU = 4e-9


def plateau_waveforms(outputs_dbm, order):
    """Antenna tones at the given powers, drive in the given time order."""
    powers = [outputs_dbm[index] for index in order]
    time = np.arange(0, PLATEAU * len(powers), STEP)
    amplitude = np.zeros_like(time)
    supply = np.zeros_like(time)
    windows = []
    for slot, p_dbm in enumerate(powers):
        mask = (time >= slot * PLATEAU) & (time < (slot + 1) * PLATEAU)
        amplitude[mask] = np.sqrt(2 * 50 * 1e-3 * 10 ** (p_dbm / 10))
        supply[mask] = 0.040 + 0.002 * slot
        windows.append((slot * PLATEAU + 0.5e-9, (slot + 1) * PLATEAU - 0.1e-9))
    table = {
        "time": time,
        "v(ant)": amplitude * np.sin(2 * np.pi * F0 * time + 0.3),
        "v(rfin)": 0.1 * np.ones_like(time),
        "i(vrfin)": 0.001 * np.ones_like(time),
        "pdc": supply,
        "v(stress)": amplitude * 2.0 * np.sin(2 * np.pi * F0 * time),
    }
    return table, windows


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_plateaus_give_known_answer_in_either_drive_order(order):
    gain_db = 20.0
    available = [-13.5, -12.0, -11.5, -11.0]
    outputs = [6.5, 7.8, 8.2, 8.6]
    table, windows = plateau_waveforms(outputs, order)
    figures = measure.plateau_figures(table, windows, gain_db, [available[i] for i in order],
                                      stress_nodes=[("stress_v", "v(stress)")])
    assert figures["pout_dbm"] == pytest.approx(8.6, abs=0.01)
    # compression 0.2 at 7.8 and 0.3 at 8.2, so 0.25 at 8.0
    assert figures["compression_db"] == pytest.approx(0.25, abs=0.01)
    # PAE at 8.0 dBm from the two bracketing plateaus
    p7 = 1e-3 * 10 ** 0.78
    p8 = 1e-3 * 10 ** 0.82
    supply = {7.8: 0.040 + 0.002 * order.index(1), 8.2: 0.040 + 0.002 * order.index(2)}
    pae = [100 * (p - 1e-4) / supply[key] for p, key in ((p7, 7.8), (p8, 8.2))]
    assert figures["pae_pct"] == pytest.approx((pae[0] + pae[1]) / 2, rel=0.01)
    # stress on the 8.2 dBm plateau, twice the antenna amplitude
    assert figures["stress_v"] == pytest.approx(2 * np.sqrt(2 * 50 * 1e-3 * 10 ** 0.82), rel=0.01)


def test_plateaus_that_do_not_bracket_the_target_fail():
    table, windows = plateau_waveforms([8.7, 9.0, 9.3], (0, 1, 2))
    with pytest.raises(measure.MeasureError):
        measure.plateau_figures(table, windows, 20.0, [-12.0, -11.5, -11.0])


def test_fundamental_of_known_tone():
    time = np.arange(0, 4e-9, 2e-12)
    values = 0.7 * np.cos(2 * np.pi * F0 * time - 0.4) + 0.2
    phasor = measure.fundamental(time, values, 0.5e-9, 3.9e-9)
    assert abs(phasor) == pytest.approx(0.7, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(-0.4, abs=1e-2)


def test_interpolation_needs_a_bracket():
    assert measure.interpolate_at(8.0, [7.0, 9.0], [1.0, 3.0]) == pytest.approx(2.0)
    assert measure.interpolate_at(8.0, [9.0, 7.0], [3.0, 1.0]) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        measure.interpolate_at(8.0, [8.5, 9.0], [1.0, 3.0])


# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------
def s_block(s11, s12, s21, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


def test_mu_of_known_two_port():
    s = s_block(0.5, 0.1, 2.0, 0.3)
    # (1 - 0.25) / (|0.3 + 0.05 * 0.5| + 0.2)
    assert measure.mu_factor(s) == pytest.approx(0.75 / 0.525)
    swapped = s_block(0.3, 2.0, 0.1, 0.5)
    assert measure.mu_factor(swapped) == pytest.approx(0.91 / 0.715)


def test_lowest_mu_is_the_same_in_either_order():
    stable = s_block(0.5, 0.1, 2.0, 0.3)
    unstable = s_block(0.9, 0.3, 3.0, 0.8)
    forward = measure.mu_factor(np.stack([stable, unstable])).min()
    backward = measure.mu_factor(np.stack([unstable, stable])).min()
    assert forward == backward < 1


def test_s_parameter_table_with_a_missing_column_fails():
    table = {"frequency": np.array([1e9]), "s11_re": np.array([0.1])}
    with pytest.raises(measure.MeasureError):
        measure.s_from_table(table)


def test_data_file_garbled_or_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.data", ["time"])
    garbled = tmp_path / "garbled.data"
    garbled.write_text("time v(ant)\n0 1\n1e-12 abc\n2e-12 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled, ["time"])
    empty = tmp_path / "empty.data"
    empty.write_text("time v(ant)\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(empty, ["time"])
    short = tmp_path / "short.data"
    short.write_text("time v(ant)\n0 1\n1e-12 2\n2e-12 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(short, ["time", "v(rfin)"])


# ----------------------------------------------------------------------------
# Settling of a carrier after an edge
# ----------------------------------------------------------------------------
def rising_carrier(tau, edge=20e-9, stop=200e-9, amplitude=0.8):
    time = np.arange(0, stop, STEP)
    grown = np.where(time > edge, 1 - np.exp(-(time - edge) / tau), 0.0)
    return time, amplitude * grown * np.sin(2 * np.pi * F0 * time)


def test_settling_of_a_known_exponential():
    tau = 10e-9
    time, wave = rising_carrier(tau)
    settled = measure.settling_time(time, wave, 20e-9, 199e-9, (150e-9, 199e-9))
    # within 1 dB once 1 - exp(-t/tau) reaches 10^(-1/20)
    expected = -tau * np.log(1 - 10 ** (-1 / 20))
    assert settled == pytest.approx(expected, abs=1.2e-9)


def test_settling_doubles_with_the_time_constant():
    times = []
    for tau in (5e-9, 10e-9):
        time, wave = rising_carrier(tau)
        times.append(measure.settling_time(time, wave, 20e-9, 199e-9, (150e-9, 199e-9)))
    assert times[1] / times[0] == pytest.approx(2.0, rel=0.1)


def test_settling_of_a_falling_carrier():
    time = np.arange(0, 200e-9, STEP)
    level = np.where(time > 20e-9, 0.1 + 0.9 * np.exp(-(time - 20e-9) / 10e-9), 1.0)
    wave = level * np.sin(2 * np.pi * F0 * time)
    settled = measure.settling_time(time, wave, 20e-9, 199e-9, (150e-9, 199e-9))
    # 0.1 + 0.9 exp(-t/tau) reaches 0.1 * 10^(1/20)
    expected = -10e-9 * np.log(0.1 * (10 ** (1 / 20) - 1) / 0.9)
    assert settled == pytest.approx(expected, abs=1.2e-9)


def test_a_carrier_that_never_settles_fails():
    time, wave = rising_carrier(500e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, wave, 20e-9, 150e-9, (150e-9, 199e-9))


# ----------------------------------------------------------------------------
# Tones above the carrier
# ----------------------------------------------------------------------------
def test_spur_of_known_amplitude_off_the_harmonics():
    time = np.arange(0, 30e-9, STEP)
    span = 10 / F0
    # 0.3 V of third harmonic, which is left out, and 2 mV at 23 bins
    values = 0.3 * np.sin(6 * np.pi * F0 * time) + 2e-3 * np.cos(2 * np.pi * 2.3 * F0 * time)
    centres, amplitudes = measure.spur_envelope(time, values, 1e-9, 1e-9 + 5 * span, 4e9, 20e9)
    assert len(centres) == 5
    assert centres[1] - centres[0] == pytest.approx(span)
    assert amplitudes == pytest.approx(np.full(5, 2e-3), rel=0.03)


def test_spur_below_the_band_is_not_read():
    time = np.arange(0, 30e-9, STEP)
    values = 0.5 * np.sin(2 * np.pi * 1.5 * F0 * time)
    _, amplitudes = measure.spur_envelope(time, values, 1e-9, 25e-9, 4e9, 20e9)
    assert np.max(amplitudes) < 2e-3


def test_spur_window_too_short_fails():
    time = np.arange(0, 30e-9, STEP)
    with pytest.raises(measure.MeasureError):
        measure.spur_envelope(time, np.zeros_like(time), 1e-9, 4e-9, 4e9, 20e9)
