# ----------------------------------------------------------------------------
# test_benches.py : figures of the top-level benches from run folders
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from palna import benches, measure, noise

F0 = measure.F0


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def tx_folder(tmp_path, outputs_dbm, gain_db=14.0):
    time = np.arange(0, 64e-9, 2e-12)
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
