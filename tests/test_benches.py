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


def probe_nodes(time, wave, shapes):
    """Every node of the probe table: DC plus a multiple of wave where shapes
    names it, zero elsewhere."""
    columns = {}
    for column in benches.probe_columns():
        dc, gain = shapes.get(column, (0.0, 0.0))
        columns[column] = dc + gain * wave
    return columns


# (DC, multiple of the antenna waveform) of the probe nodes in transmit: the
# input gate swings with the antenna, the switch's far plate below ground
TX_SHAPES = {
    "v(xdut.lna_gate)": (0.0, 1.5),
    "v(xdut.lna_drn)": (1.6, 0.0),
    "v(xdut.xlna.transmit)": (1.9, 0.0),
    "v(xdut.xlna.sw)": (0.0, -0.15),
    "v(xdut.vcas_lna)": (0.2, 0.0),
    "v(xdut.xlna.lift)": (1.95, 0.0),
    "v(vdd)": (1.8, 0.0),
}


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
        **probe_nodes(time, amplitude * carrier, TX_SHAPES),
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
    # stress on the 8.4 dBm plateau: the input gate at 1.5 times its
    # amplitude, the cascode's drain 1.6 V above its gate
    antenna = np.sqrt(0.1 * 10 ** 0.84)
    assert figures["lna_vgs_peak_v"] == pytest.approx(1.5 * antenna, rel=0.01)
    assert figures["lna_vgd_peak_v"] == pytest.approx(1.6, abs=1e-6)
    # the switch: gate 1.9 V over its source, its drain swinging below ground
    assert figures["lna_xmsw_vgs_peak_v"] == pytest.approx(1.9, abs=1e-6)
    assert figures["lna_xmsw_vgd_peak_v"] == pytest.approx(1.9 + 0.15 * antenna, rel=0.002)
    assert figures["lna_xmsw_vds_peak_v"] == pytest.approx(0.15 * antenna, rel=0.01)
    assert figures["lna_devices_vgd_peak_v"] == pytest.approx(1.9 + 0.15 * antenna, rel=0.002)
    assert figures["lna_devices_vgs_peak_v"] == pytest.approx(1.9, abs=1e-6)
    # the lift pfet: gate 0.2 V, source at 1.8 V, drain at 1.95 V
    assert figures["lna_xmtxp_vgs_peak_v"] == pytest.approx(1.6, abs=1e-6)
    assert figures["lna_xmtxp_vgd_peak_v"] == pytest.approx(1.75, abs=1e-6)
    # the top plateau at 9.2 dBm
    top = np.sqrt(0.1 * 10 ** 0.92)
    assert figures["lna_devices_vgd_top_v"] == pytest.approx(1.9 + 0.15 * top, rel=0.002)


def test_tx_without_a_bracket_keeps_only_the_output(tmp_path):
    figures = benches.tx(tx_folder(tmp_path, [3.5, 5.0, 6.5, 7.0, 7.3]))
    assert figures["pout_dbm"] == pytest.approx(7.3, abs=0.02)
    for name in ("compression_db", "pae_pct", "lna_vgs_peak_v", "lna_vgd_peak_v", "lna_devices_vgd_peak_v"):
        assert name not in figures


def test_tx_without_a_probe_node_fails(tmp_path):
    folder = tx_folder(tmp_path, [4.9, 6.4, 8.4, 8.8, 9.2])
    lines = (folder / "tx_plateaus.data").read_text().splitlines()
    header = lines[0].split()
    drop = header.index("v(xdut.xlna.sw)")
    rows = [" ".join(item for index, item in enumerate(line.split()) if index != drop) for line in lines]
    (folder / "tx_plateaus.data").write_text("\n".join(rows) + "\n")
    with pytest.raises(measure.MeasureError):
        benches.tx(folder)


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
    stop = re.search(r"^tran \S+ (\S+)n", (ROOT / "benches/tx.sp").read_text(), re.M).group(1)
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
# (DC, multiple of the antenna amplitude) of the probe nodes
VSWR_SHAPES = {
    "v(xdut.lna_gate)": (0.0, 0.6),
    "v(xdut.lna_mid)": (0.05, 0.05),
    "v(xdut.xlna.casg)": (0.25, 0.05),
    "v(xdut.lna_drn)": (1.85, 0.15),
    "v(xdut.pa_gate)": (0.8, 0.1),
    "v(xdut.xpa.x)": (0.5, 0.3),
    "v(xdut.xpa.cg)": (1.9, 0.1),
    "v(xdut.p)": (1.8, 1.2),
}


def vswr_folder(tmp_path, antenna_v=(1.2, 1.4), r_ohm=130.5, log=None, stop_ns=None, drop=None):
    """Two plateaus of antenna amplitude antenna_v; every probe node is a
    known multiple of that amplitude about a known DC level."""
    stop_ns = benches.VSWR_PLATEAUS_NS[-1][1] if stop_ns is None else stop_ns
    time = np.arange(0, stop_ns * 1e-9, 4e-12)
    amplitude = np.zeros_like(time)
    for (start, stop), volts in zip(benches.VSWR_PLATEAUS_NS, antenna_v):
        amplitude[(time >= start * 1e-9) & (time < stop * 1e-9)] = volts
    carrier = np.sin(2 * np.pi * F0 * time + 0.4)
    columns = {"time": time, "v(ANT)": amplitude * carrier, **probe_nodes(time, amplitude * carrier, VSWR_SHAPES)}
    for name in drop or ():
        del columns[name]
    write_table(tmp_path / "vswr.data", columns)
    (tmp_path / "run.log").write_text(log if log is not None else f"gain_ac_db = 13.5\nantenna_r_ohm = {r_ohm}\n")
    return tmp_path


def test_vswr_peaks_and_power_of_known_plateaus(tmp_path):
    figures = benches.vswr(vswr_folder(tmp_path))
    top = 1.4
    # input device: gate 0.6 a, source 0.05 + 0.05 a below MID
    assert figures["lna_xm1_vgs_peak_v"] == pytest.approx(0.6 * top, rel=0.005)
    assert figures["lna_xm1_vgd_peak_v"] == pytest.approx(0.55 * top + 0.05, rel=0.005)
    assert figures["lna_vgs_peak_v"] == pytest.approx(0.6 * top, rel=0.005)
    # the cascode's gate-drain voltage peaks on its negative side
    assert figures["lna_vgd_peak_v"] == pytest.approx(1.6 + 0.1 * top, rel=0.005)
    assert figures["pa_input_vds_peak_v"] == pytest.approx(0.5 + 0.3 * top, rel=0.005)
    assert figures["pa_input_vgd_peak_v"] == pytest.approx(0.3 + 0.2 * top, rel=0.005)
    assert figures["pa_cascode_vds_peak_v"] == pytest.approx(1.3 + 0.9 * top, rel=0.005)
    assert figures["pa_cascode_vgs_peak_v"] == pytest.approx(1.4 + 0.2 * top, rel=0.005)
    assert figures["pa_cascode_vgd_peak_v"] == pytest.approx(1.1 * top + 0.1, rel=0.005)
    # the clamp diode XMCLAMP1 from CASG to its zero-volt midpoint
    assert figures["lna_xmclamp1_vgs_peak_v"] == pytest.approx(0.25 + 0.05 * top, rel=0.005)
    assert figures["lna_devices_vgd_peak_v"] == pytest.approx(1.6 + 0.1 * top, rel=0.005)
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
        benches.vswr(vswr_folder(tmp_path, drop=["v(xdut.xpa.cg)"]))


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
def frontend_folder(tmp_path, gain_before_db, gain_after_db, burst_dbm, burst_ns=122.0, lead_ns=30.0,
                    lag_ns=100.0, spur=None, log=None, stop_ns=None):
    """A mode sequence with known gains, a carrier that settles 20 ns after
    each edge, and constant device voltages. spur is (frequency, amplitude,
    doubling time in ns) of a tone at the antenna once the carrier has gone."""
    timing = benches.frontend_windows(burst_ns, lead_ns, lag_ns)
    edge, fall = benches.FRONTEND_EDGE_NS, timing.fall
    stop_ns = timing.end if stop_ns is None else stop_ns
    time = np.arange(0, stop_ns * 1e-9, 5e-12)
    carrier = np.sin(2 * np.pi * F0 * time)
    source = benches.FRONTEND_SOURCE_V / 2
    rx = np.where(time < fall * 1e-9, source * 10 ** (gain_before_db / 20), source * 10 ** (gain_after_db / 20))
    rx = np.where((time > edge * 1e-9) & (time < (fall + 20) * 1e-9), 0.0, rx)
    tx = np.where((time > (edge + 20) * 1e-9) & (time < fall * 1e-9), np.sqrt(2 * 50 * 1e-3 * 10 ** (burst_dbm / 10)), 0.0)
    ant = tx * carrier
    # the carrier's second harmonic lasts to the end and must not count
    gone = time > timing.spurs[0] * 1e-9
    ant = ant + np.where(gone, 5e-3 * np.sin(4 * np.pi * F0 * time), 0.0)
    if spur:
        frequency, amplitude, doubling_ns = spur
        growth = 2 ** ((time - timing.spurs[0] * 1e-9) / (doubling_ns * 1e-9))
        ant = ant + np.where(gone, amplitude * growth * np.sin(2 * np.pi * frequency * time), 0.0)
    columns = {"time": time, "v(ant)": ant, "v(rfout)": rx * carrier,
               **probe_nodes(time, carrier, {"v(xdut.lna_gate)": (0.8, 0.0), "v(xdut.lna_mid)": (2.5, 0.0),
                                            "v(xdut.xlna.casg)": (0.2, 0.0), "v(xdut.lna_drn)": (1.7, 0.0),
                                            "v(xdut.pa_gate)": (0.6, 0.0), "v(xdut.xpa.x)": (-0.3, 0.1)})}
    write_table(tmp_path / "frontend.data", columns)
    default = f"burst_ns = {burst_ns}\ncarrier_lead_ns = {lead_ns}\ncarrier_lag_ns = {lag_ns}\n"
    (tmp_path / "run.log").write_text(default if log is None else log)
    return tmp_path


@pytest.mark.parametrize("lag_ns", [0.0, 30.0, 100.0])
def test_frontend_windows_follow_the_sequence(tmp_path, lag_ns):
    figures = benches.frontend(frontend_folder(tmp_path, 15.0, 12.0, 8.0, lag_ns=lag_ns))
    assert figures["rx_gain_before_db"] == pytest.approx(15.0, abs=0.02)
    assert figures["rx_gain_db"] == pytest.approx(12.0, abs=0.02)
    assert figures["tx_pout_dbm"] == pytest.approx(8.0, abs=0.02)
    assert figures["tx_turn_on_ns"] == pytest.approx(19.5, abs=0.6)
    assert figures["rx_recovery_ns"] == pytest.approx(19.5, abs=0.6)
    # XM1: gate 0.8 V, drain 2.5 V; XM2: gate 0.2 V, drain 1.7 V, source 2.5 V
    assert figures["lna_xm1_vgd_peak_v"] == pytest.approx(1.7)
    assert figures["lna_xm2_vgs_peak_v"] == pytest.approx(2.3)
    assert figures["lna_vgs_peak_v"] == pytest.approx(2.3)
    assert figures["lna_vgd_peak_v"] == pytest.approx(1.7)
    # PA input: gate 0.6 V over a source at zero and a drain at -0.3 +- 0.1 V
    assert figures["pa_input_vgs_peak_v"] == pytest.approx(0.6)
    assert figures["pa_input_vgd_peak_v"] == pytest.approx(1.0, abs=1e-4)
    assert figures["ant_spur_peak_mv"] < 0.1


def test_frontend_spur_that_grows_after_the_carrier(tmp_path):
    # 5.124 GHz is 21 bins of a ten-period window, so it is read whole
    folder = frontend_folder(tmp_path, 15.0, 12.0, 8.0, lag_ns=0.0, spur=(21 * F0 / 10, 1e-3, 20.0))
    figures = benches.frontend(folder)
    timing = benches.frontend_windows(122.0, 30.0, 0.0)
    span = 10 / F0 * 1e9
    count = int((timing.spurs[1] - timing.spurs[0]) / span)
    assert figures["ant_spur_first_mv"] == pytest.approx(2 ** (span / 2 / 20.0), rel=0.02)
    assert figures["ant_spur_growth_db"] == pytest.approx(20 * np.log10(2) * (count - 1) * span / 20.0, abs=0.1)
    assert figures["ant_spur_peak_ns"] == pytest.approx(timing.spurs[0] + (count - 0.5) * span - timing.fall, abs=0.01)
    assert figures["ant_spur_last_mv"] == figures["ant_spur_peak_mv"]


def test_frontend_spur_that_decays_shows_no_growth(tmp_path):
    folder = frontend_folder(tmp_path, 15.0, 12.0, 8.0, lag_ns=0.0, spur=(21 * F0 / 10, 1e-3, -10.0))
    figures = benches.frontend(folder)
    assert figures["ant_spur_growth_db"] == pytest.approx(0.0)
    assert figures["ant_spur_last_mv"] < 0.01 * figures["ant_spur_first_mv"]


@pytest.mark.parametrize("log", ["burst_ns = 122\ncarrier_lead_ns = 30\n",
                                 "burst_ns = 122\ncarrier_lead_ns = 30\ncarrier_lag_ns = x\n"])
def test_frontend_without_its_timing_fails(tmp_path, log):
    with pytest.raises(measure.MeasureError):
        benches.frontend(frontend_folder(tmp_path, 15.0, 12.0, 8.0, log=log))


def test_frontend_run_that_stops_early_fails(tmp_path):
    timing = benches.frontend_windows(122.0)
    with pytest.raises(measure.MeasureError):
        benches.frontend(frontend_folder(tmp_path, 15.0, 12.0, 8.0, stop_ns=timing.end - 5))


@pytest.mark.parametrize("burst_ns, lead_ns, lag_ns", [(110.0, 30.0, 100.0), (122.0, 60.0, 100.0),
                                                       (122.0, -5.0, 100.0), (122.0, 30.0, -10.0)])
def test_frontend_sequence_that_does_not_fit_fails(burst_ns, lead_ns, lag_ns):
    with pytest.raises(measure.MeasureError):
        benches.frontend_windows(burst_ns, lead_ns, lag_ns)


def test_frontend_transmit_window_after_three_bias_time_constants():
    timing = benches.frontend_windows(122.0)
    enable = benches.FRONTEND_EDGE_NS + benches.PA_ENABLE_NS
    assert timing.burst[0] - enable >= 3 * benches.PA_BIAS_TAU_NS
    assert timing.burst[1] <= timing.fall


@pytest.mark.parametrize("lag_ns, start", [(0.0, 100.0), (10.0, 100.0), (30.0, 100.0), (100.0, 110.0)])
def test_frontend_receive_window_after_recovery_and_carrier(lag_ns, start):
    timing = benches.frontend_windows(122.0, 30.0, lag_ns)
    assert timing.rx_after[0] - timing.fall == pytest.approx(start)
    assert timing.spurs[0] == pytest.approx(timing.fall + lag_ns + 2.0)


def deck_params(deck):
    return {name: float(value) for name, value in
            re.findall(r"^\.param\s+(\w+)\s*=\s*([-\d.]+)\s*$", (ROOT / deck).read_text(), re.M)}


@pytest.mark.parametrize("lag_ns", [0.0, 10.0, 30.0, 100.0])
def test_frontend_deck_runs_as_long_as_its_windows_need(lag_ns):
    text = re.sub(r"\n\+", " ", (ROOT / "benches/frontend.sp").read_text())
    expression = re.search(r"^vrun\s+\S+\s+0\s+\{(.*)\}\s*$", text, re.M).group(1)
    params = deck_params("benches/frontend.sp")
    run_ns = eval(expression, {"max": max}, {"burst_ns": params["burst_ns"], "carrier_lag_ns": lag_ns})
    timing = benches.frontend_windows(params["burst_ns"], params["carrier_lead_ns"], lag_ns)
    assert run_ns == pytest.approx(timing.end)


def test_frontend_deck_defaults_give_a_settled_sequence():
    params = deck_params("benches/frontend.sp")
    assert params["carrier_lead_ns"] == 30 and params["carrier_lag_ns"] == 100
    timing = benches.frontend_windows(params["burst_ns"], params["carrier_lead_ns"], params["carrier_lag_ns"])
    assert timing.end <= 500
    rise = re.search(r"^vmode .*pwl\(0 0 (\S+)n 0 (\S+)n", (ROOT / "benches/frontend.sp").read_text(), re.M)
    assert [float(rise.group(1)), float(rise.group(2))] == [benches.FRONTEND_EDGE_NS, benches.FRONTEND_EDGE_NS + 1]


# ----------------------------------------------------------------------------
# Device probes
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("deck", ["benches/tx.sp", "benches/vswr.sp", "benches/frontend.sp"])
def test_each_deck_saves_exactly_the_probe_nodes(deck):
    text = re.sub(r"\n\+", " ", (ROOT / deck).read_text())
    saved = re.search(r"^set probes = \((.*)\)\s*$", text, re.M).group(1).split()
    assert sorted(node.lower() for node in saved) == benches.probe_columns()
    for command in ("save", "linearize", "wrdata"):
        assert re.search(rf"^{command} .*\$probes", text, re.M), command


def peaks_of(values):
    return {device: {"vgs": vgs, "vgd": vgd, "vds": 0.5} for device, (vgs, vgd) in values.items()}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_in_either_order(order):
    values = {"lna_xm1": (0.4, 1.2), "lna_xmsw": (1.9, 2.08), "lna_xmholdm": (1.95, 1.99)}
    peaks = peaks_of(dict(list(values.items())[::order]))
    devices = list(values)[::order]
    assert benches.worst(peaks, devices, "vgs") == 1.95
    assert benches.worst(peaks, devices, "vgd") == 2.08


def test_stress_figures_by_group_and_pair():
    values = {device: (0.1, 0.2) for device in benches.PROBES}
    values.update({"lna_xm1": (0.9, 1.3), "lna_xm2": (0.3, 1.8), "lna_xmsw": (1.2, 2.08),
                   "pa_xm1": (0.7, 1.1), "pa_xm2": (1.5, 1.4)})
    figures = benches.stress_figures(peaks_of(values))
    assert figures["lna_vgs_peak_v"] == 0.9
    assert figures["lna_vgd_peak_v"] == 1.8
    assert figures["lna_devices_vgs_peak_v"] == 1.2
    assert figures["lna_devices_vgd_peak_v"] == 2.08
    assert figures["pa_input_vgd_peak_v"] == 1.1
    assert figures["pa_cascode_vgs_peak_v"] == 1.5
    assert figures["lna_xmsw_vds_peak_v"] == 0.5


def test_worst_of_no_device_fails():
    with pytest.raises(measure.MeasureError):
        benches.worst({}, [], "vgs")


def test_probe_table_names_known_groups_and_distinct_devices():
    assert set(group for group, *_ in benches.PROBES.values()) <= {"lna_devices", "pa_input", "pa_cascode", "pa_switches", "bias_release"}
    assert set(benches.LNA_PAIR) <= set(benches.members("lna_devices"))
