# ----------------------------------------------------------------------------
# test_benches.py : figures of the top-level benches from run folders
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from palna import benches, measure, noise

F0 = measure.F0
ROOT = Path(__file__).resolve().parent.parent


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def tx_folder(tmp_path, outputs_dbm, gain_db=14.0):
    stop = benches.TX_START_NS + len(benches.TX_PLATEAUS_DB) * benches.TX_PLATEAU_NS
    time = np.arange(0, stop * 1e-9, 4e-12)
    amplitude = np.zeros_like(time)
    for (start, stop), p_dbm in zip(benches.tx_windows(), outputs_dbm):
        mask = (time >= start - 6e-9) & (time <= stop + 0.1e-9)
        amplitude[mask] = np.sqrt(2 * 50 * 1e-3 * 10 ** (p_dbm / 10))
    carrier = np.sin(2 * np.pi * F0 * time)
    columns = {
        "time": time,
        "v(ANT)": amplitude * carrier,
        "v(RFIN)": np.full_like(time, 0.1),
        "i(vrfin)": np.full_like(time, 1e-3),
        "pdc": np.full_like(time, 0.030),
        "vgs1": 1.5 * amplitude * carrier,
        "vgs2": 0.1 * amplitude * carrier,
        "vgd1": 1.2 * amplitude * carrier,
        "vgd2": np.full_like(time, -1.6),
    }
    write_table(tmp_path / "tx_plateaus.data", columns)
    (tmp_path / "run.log").write_text(f"gain_ac_db = {gain_db}\noverdrive_db = 0\n")
    return tmp_path


def test_tx_figures_of_known_plateaus(tmp_path):
    # drives 8 - G - 3.0, - 1.5, + 0, + 0.5, + 1.0; outputs chosen so 8.0 sits
    # between the second and third
    figures = benches.tx(tx_folder(tmp_path, [4.9, 6.4, 8.4, 8.8, 9.2]))
    assert figures["pout_dbm"] == pytest.approx(9.2, abs=0.02)
    # compression +0.1 at 6.4 dBm and -0.4 at 8.4 dBm: -0.30 at 8.0
    assert figures["compression_db"] == pytest.approx(-0.30, abs=0.02)
    p_out = 1e-3 * 10 ** 0.8
    assert figures["pae_pct"] == pytest.approx(100 * (p_out - 1e-4) / 0.030, rel=0.02)
    # stress on the 8.4 dBm plateau: 1.5 times its amplitude, and the DC 1.6 V
    assert figures["lna_vgs_peak_v"] == pytest.approx(1.5 * np.sqrt(0.1 * 10 ** 0.84), rel=0.01)
    assert figures["lna_vgd_peak_v"] == pytest.approx(1.6, abs=1e-6)


def test_tx_without_a_bracket_keeps_only_the_output(tmp_path):
    figures = benches.tx(tx_folder(tmp_path, [3.5, 5.0, 6.5, 7.0, 7.3]))
    assert figures["pout_dbm"] == pytest.approx(7.3, abs=0.02)
    for name in ("compression_db", "pae_pct", "lna_vgs_peak_v", "lna_vgd_peak_v"):
        assert name not in figures


def test_tx_without_its_gain_line_fails(tmp_path):
    folder = tx_folder(tmp_path, [4.9, 6.4, 8.4, 8.8, 9.2])
    (folder / "run.log").write_text("overdrive_db = 0\n")
    with pytest.raises(measure.MeasureError):
        benches.tx(folder)


def test_rx_noise_figure_from_its_data_file(tmp_path):
    density = np.sqrt(4 * noise.BOLTZMANN * noise.T0 * 50.0 * 1.5)
    write_table(tmp_path / "rx_noise.data", {"frequency": np.array([2.44e9]),
                                             "inoise_spectrum": np.array([density])})
    assert benches.rx(tmp_path)["nf_db"] == pytest.approx(10 * np.log10(2.5), abs=1e-6)


def test_rx_noise_at_another_frequency_fails(tmp_path):
    write_table(tmp_path / "rx_noise.data", {"frequency": np.array([2.0e9]),
                                             "inoise_spectrum": np.array([1e-9])})
    with pytest.raises(measure.MeasureError):
        benches.rx(tmp_path)


# ----------------------------------------------------------------------------
# Plateau timing of the decks
# ----------------------------------------------------------------------------
def pwl_corners(deck, source):
    """Times (ns) of the pwl breakpoints of one source line of a deck."""
    text = re.sub(r"\n\+", " ", (ROOT / deck).read_text())
    line = next(line for line in text.splitlines() if line.split()[:1] == [source])
    points = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [float(value.rstrip("n")) for value in points[0::2]]


def test_tx_windows_close_each_plateau_after_three_bias_time_constants():
    for index, (start, stop) in enumerate(benches.tx_windows()):
        plateau_start = benches.TX_START_NS + index * benches.TX_PLATEAU_NS
        plateau_stop = plateau_start + benches.TX_PLATEAU_NS
        assert start * 1e9 - plateau_start >= 3 * benches.PA_BIAS_TAU_NS
        assert plateau_stop - 0.5 <= stop * 1e9 <= plateau_stop


def test_tx_deck_steps_where_the_windows_expect():
    corners = pwl_corners("benches/tx.sp", "venv")
    count = len(benches.TX_PLATEAUS_DB)
    expected = [0.0, benches.TX_START_NS]
    for index in range(count):
        start = benches.TX_START_NS + index * benches.TX_PLATEAU_NS
        expected += [start + 1, start + benches.TX_PLATEAU_NS]
    assert corners == pytest.approx(expected)
    stop = re.search(r"^tran 2p (\S+)n", (ROOT / "benches/tx.sp").read_text(), re.M).group(1)
    assert float(stop) == pytest.approx(expected[-1])


def test_vswr_deck_steps_where_its_plateaus_expect():
    corners = pwl_corners("benches/vswr.sp", "venv")
    (first, middle), (_, last) = benches.VSWR_PLATEAUS_NS
    assert corners == pytest.approx([0.0, first, first + 1, middle, middle + 1, last])
    for start, stop in benches.VSWR_PLATEAUS_NS:
        assert stop - start >= 3 * benches.PA_BIAS_TAU_NS


# ----------------------------------------------------------------------------
# VSWR bench
# ----------------------------------------------------------------------------
VSWR_COLUMNS = ("vgs1", "vgd1", "vgs2", "vgd2", "pa_vds1", "pa_vgd1", "pa_vds2", "pa_vgs2", "pa_vgd2")

# (DC level, multiple of the antenna amplitude) of each column
VSWR_SHAPES = {
    "vgs1": (0.0, 0.6), "vgs2": (0.2, 0.05),
    "vgd1": (-0.05, 0.55), "vgd2": (-1.6, 0.1),
    "pa_vds1": (0.5, 0.3), "pa_vgd1": (0.3, -0.4),
    "pa_vds2": (1.3, 1.1), "pa_vgs2": (1.4, -0.2), "pa_vgd2": (0.0, -0.9),
}


def vswr_folder(tmp_path, antenna_v=(1.2, 1.4), r_ohm=130.5, log=None, stop_ns=None, drop=None):
    """Two plateaus of antenna amplitude antenna_v; every device column is a
    known multiple of that amplitude about a known DC level."""
    stop_ns = benches.VSWR_PLATEAUS_NS[-1][1] if stop_ns is None else stop_ns
    time = np.arange(0, stop_ns * 1e-9, 4e-12)
    amplitude = np.zeros_like(time)
    for (start, stop), volts in zip(benches.VSWR_PLATEAUS_NS, antenna_v):
        amplitude[(time >= start * 1e-9) & (time < stop * 1e-9)] = volts
    carrier = np.sin(2 * np.pi * F0 * time + 0.4)
    columns = {"time": time, "v(ANT)": amplitude * carrier}
    for name in VSWR_COLUMNS:
        dc, gain = VSWR_SHAPES[name]
        columns[name] = dc + gain * amplitude * carrier
    for name in drop or ():
        del columns[name]
    write_table(tmp_path / "vswr.data", columns)
    (tmp_path / "run.log").write_text(log if log is not None else f"gain_ac_db = 13.5\nantenna_r_ohm = {r_ohm}\n")
    return tmp_path


def test_vswr_peaks_and_power_of_known_plateaus(tmp_path):
    figures = benches.vswr(vswr_folder(tmp_path))
    top = 1.4
    assert figures["lna_vgs_peak_v"] == pytest.approx(0.6 * top, rel=0.005)
    # the cascode's gate-drain voltage peaks on its negative side
    assert figures["lna_vgd_peak_v"] == pytest.approx(1.6 + 0.1 * top, rel=0.005)
    assert figures["pa_input_vds_peak_v"] == pytest.approx(0.5 + 0.3 * top, rel=0.005)
    assert figures["pa_input_vgd_peak_v"] == pytest.approx(0.3 + 0.4 * top, rel=0.005)
    assert figures["pa_cascode_vds_peak_v"] == pytest.approx(1.3 + 1.1 * top, rel=0.005)
    assert figures["pa_cascode_vgs_peak_v"] == pytest.approx(1.4 + 0.2 * top, rel=0.005)
    assert figures["pa_cascode_vgd_peak_v"] == pytest.approx(0.9 * top, rel=0.005)
    # power into the antenna's resistance: V^2 / (2 R)
    for index, volts in enumerate((1.2, 1.4)):
        assert figures[f"v_ant_{index}_v"] == pytest.approx(volts, rel=0.002)
        assert figures[f"pout_{index}_dbm"] == pytest.approx(10 * np.log10(volts ** 2 / (2 * 130.5) / 1e-3), abs=0.02)


def test_vswr_without_the_antenna_resistance_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        benches.vswr(vswr_folder(tmp_path, log="gain_ac_db = 13.5\n"))


def test_vswr_with_a_garbled_antenna_resistance_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        benches.vswr(vswr_folder(tmp_path, log="antenna_r_ohm = -130.5\n"))


def test_vswr_without_a_device_column_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        benches.vswr(vswr_folder(tmp_path, drop=["pa_vgd2"]))


def test_vswr_run_that_stops_early_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        benches.vswr(vswr_folder(tmp_path, stop_ns=120.0))


def test_vswr_with_a_garbled_row_fails(tmp_path):
    folder = vswr_folder(tmp_path)
    lines = (folder / "vswr.data").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (folder / "vswr.data").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        benches.vswr(folder)


# ----------------------------------------------------------------------------
# Frontend
# ----------------------------------------------------------------------------
def frontend_folder(tmp_path, burst_ns, gain_before_db, gain_after_db, burst_dbm):
    fall = benches.FRONTEND_EDGE_NS + burst_ns
    end = fall + benches.FRONTEND_TAIL_NS
    time = np.arange(0, end * 1e-9, 5e-12)
    carrier = np.sin(2 * np.pi * F0 * time)
    source = benches.FRONTEND_SOURCE_V / 2
    rx = np.where(time < fall * 1e-9, source * 10 ** (gain_before_db / 20),
                  source * 10 ** (gain_after_db / 20))
    rx = np.where((time > benches.FRONTEND_EDGE_NS * 1e-9) & (time < (fall + 20) * 1e-9), 0.0, rx)
    tx = np.where((time > (benches.FRONTEND_EDGE_NS + 20) * 1e-9) & (time < fall * 1e-9),
                  np.sqrt(2 * 50 * 1e-3 * 10 ** (burst_dbm / 10)), 0.0)
    write_table(tmp_path / "frontend.data", {
        "time": time, "v(ant)": tx * carrier, "v(rfout)": rx * carrier, "v(mode)": np.zeros_like(time),
        "vgs1": np.full_like(time, 0.8), "vgd1": np.full_like(time, -1.7),
        "vgs2": np.full_like(time, 0.2), "vgd2": np.full_like(time, -1.5)})
    (tmp_path / "run.log").write_text(f"burst_ns = {burst_ns}\n")
    return tmp_path


@pytest.mark.parametrize("burst_ns", [140.0, 440.0])
def test_frontend_windows_follow_the_burst(tmp_path, burst_ns):
    figures = benches.frontend(frontend_folder(tmp_path, burst_ns, 15.0, 12.0, 8.0))
    assert figures["rx_gain_before_db"] == pytest.approx(15.0, abs=0.02)
    assert figures["rx_gain_db"] == pytest.approx(12.0, abs=0.02)
    assert figures["tx_pout_dbm"] == pytest.approx(8.0, abs=0.02)
    assert figures["tx_turn_on_ns"] == pytest.approx(20.0, abs=0.6)
    assert figures["rx_recovery_ns"] == pytest.approx(20.0, abs=0.6)
    assert figures["lna_vgd_peak_v"] == pytest.approx(1.7)


def test_frontend_without_its_burst_length_fails(tmp_path):
    folder = frontend_folder(tmp_path, 140.0, 15.0, 12.0, 8.0)
    (folder / "run.log").write_text("gain = 1\n")
    with pytest.raises(measure.MeasureError):
        benches.frontend(folder)


def test_frontend_burst_too_short_fails():
    with pytest.raises(measure.MeasureError):
        benches.frontend_windows(50.0)
