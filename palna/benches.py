# ----------------------------------------------------------------------------
# benches.py : figures computed after the top-level benches
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from palna import measure

# Every step of drive moves the PA's gate bias, which settles with 27 ns at
# ss (its feed resistance into the gate node, from an .ac current into the
# gate and from the drive step of the extracted front end), so each plateau
# lasts over three of those before its window.
PA_BIAS_TAU_NS = 27.0
TX_PLATEAUS_DB = (-3.0, -1.5, 0.0, 0.5, 1.0)      # drive above 8 dBm - G
TX_START_NS = 4.0
TX_PLATEAU_NS = 88.0
TX_SETTLE_NS = 83.0


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else Path.cwd()


def printed(log_path, name):
    """A figure the deck itself printed into its log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.M)
    matches = pattern.findall(Path(log_path).read_text()) if Path(log_path).is_file() else []
    if not matches:
        raise measure.MeasureError(f"{log_path}: the deck printed no {name}")
    try:
        return float(matches[-1])
    except ValueError:
        raise measure.MeasureError(f"{log_path}: {name} = {matches[-1]} is not a number") from None


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def rx(folder):
    table = measure.read_table(folder / "rx_noise.data", ["frequency", "inoise_spectrum"])
    index = int(np.argmin(np.abs(table["frequency"] - measure.F0)))
    if abs(table["frequency"][index] - measure.F0) > 1e6:
        raise measure.MeasureError(f"no noise point at {measure.F0 / 1e9} GHz")
    density = float(table["inoise_spectrum"][index])
    return {"nf_db": measure.noise_figure_db(density)}


def tx_windows():
    windows = []
    for index in range(len(TX_PLATEAUS_DB)):
        start = TX_START_NS + index * TX_PLATEAU_NS
        windows.append(((start + TX_SETTLE_NS) * 1e-9, (start + TX_PLATEAU_NS - 0.2) * 1e-9))
    return windows


TX_STRESS = {"lna_vgs": ("vgs1", "vgs2"), "lna_vgd": ("vgd1", "vgd2")}
TX_TARGET_DBM = 8.0


def worst_stress(table, row, suffix):
    """Peak |Vgs| and |Vgd| over both LNA devices on one plateau."""
    columns = [column for pair in TX_STRESS.values() for column in pair]
    values = measure.peaks(table, row, [(column, column) for column in columns])
    return {f"{name}_{suffix}": max(values[column] for column in pair) for name, pair in TX_STRESS.items()}


def tx(folder):
    """Plateau figures; those that need 8 dBm bracketed are left out when it is not."""
    gain_db = printed(folder / "run.log", "gain_ac_db")
    overdrive_db = printed(folder / "run.log", "overdrive_db")
    columns = ["time", "v(ant)", "v(rfin)", "i(vrfin)", "pdc", "vgs1", "vgs2", "vgd1", "vgd2"]
    table = measure.read_table(folder / "tx_plateaus.data", columns)
    available = [TX_TARGET_DBM - gain_db + overdrive_db + step for step in TX_PLATEAUS_DB]
    rows = measure.plateau_rows(table, tx_windows(), gain_db, available)
    figures = {"pout_dbm": rows[-1]["pout_dbm"]}
    for index, row in enumerate(rows):
        figures[f"pout_{index}_dbm"] = row["pout_dbm"]
        figures[f"compression_{index}_db"] = row["compression_db"]
    figures.update(worst_stress(table, rows[-1], "top_v"))
    try:
        at_target = measure.interpolated(rows, TX_TARGET_DBM)
        at_target.update(worst_stress(table, measure.first_reaching(rows, TX_TARGET_DBM), "peak_v"))
    except measure.MeasureError as error:
        print(f"tx: compression, PAE and stress not measured: {error}", file=sys.stderr)
        return figures
    figures.update(at_target)
    return figures


# the stability bench's ports: receive ANT and RFOUT, transmit RFIN and ANT
STABILITY_PORTS = {"rx": (1, 2), "tx": (3, 4)}
STABILITY_COLUMNS = [f"s_{i}_{j}_{part}" for first, second in STABILITY_PORTS.values()
                     for i in (first, second) for j in (first, second) for part in ("re", "im")]


def stability_table(path):
    return measure.read_table(path, ["frequency"] + STABILITY_COLUMNS)


def stability_two_port(table, mode):
    """S of one mode's two ports of the stability bench, as a two-port."""
    first, second = STABILITY_PORTS[mode]
    renamed = {"frequency": table["frequency"]}
    for i, port_i in ((1, first), (2, second)):
        for j, port_j in ((1, first), (2, second)):
            for part in ("re", "im"):
                renamed[f"s{i}{j}_{part}"] = table[f"s_{port_i}_{port_j}_{part}"]
    return measure.s_from_table(renamed)


def stability(folder):
    table = stability_table(folder / "stability.data")
    figures = {}
    for mode in STABILITY_PORTS:
        mu = measure.mu_factor(stability_two_port(table, mode))
        figures[f"{mode}_mu_min"] = float(np.min(mu))
        figures[f"{mode}_mu_min_ghz"] = float(table["frequency"][np.argmin(mu)] / 1e9)
    return figures


FRONTEND_SOURCE_V = 6.3246e-3
FRONTEND_EDGE_NS = 60.0          # MODE rises at 60 ns and falls burst_ns later
FRONTEND_TAIL_NS = 150.0         # receive after the burst, to the end of the run


def frontend_windows(burst_ns):
    """Measurement windows of the mode sequence, in ns, for a burst of burst_ns.

    Receive gain is read over the 29 ns before the transmit edge and the last
    49 ns of the run, transmit output over the last 49 ns of the burst. MODE
    crosses half its swing 0.5 ns after each edge, and each switching time
    ends where the carrier stays within 1 dB of its amplitude in that mode's
    final window.
    """
    if not burst_ns > 100.0:
        raise measure.MeasureError(f"a burst of {burst_ns} ns leaves no settled transmit window")
    fall = FRONTEND_EDGE_NS + burst_ns
    end = fall + FRONTEND_TAIL_NS
    gains = {"rx_gain_before_db": (30.0, FRONTEND_EDGE_NS - 1.0), "rx_gain_db": (end - 50.0, end - 1.0)}
    burst = (fall - 50.0, fall - 1.0)
    edges = {
        "tx_turn_on_ns": (FRONTEND_EDGE_NS + 0.5, fall - 1.0, burst, "v(ant)"),
        "rx_recovery_ns": (fall + 0.5, end - 1.0, gains["rx_gain_db"], "v(rfout)"),
    }
    return gains, burst, edges


def frontend(folder):
    columns = ["time", "v(ant)", "v(rfout)", "vgs1", "vgd1", "vgs2", "vgd2"]
    table = measure.read_table(folder / "frontend.data", columns)
    gains, burst, edges = frontend_windows(printed(folder / "run.log", "burst_ns"))
    time = table["time"]
    figures = {}
    for name, (start, stop) in gains.items():
        v_out = measure.fundamental(time, table["v(rfout)"], start * 1e-9, stop * 1e-9)
        figures[name] = float(20 * np.log10(2 * abs(v_out) / FRONTEND_SOURCE_V))
    v_ant = measure.fundamental(time, table["v(ant)"], burst[0] * 1e-9, burst[1] * 1e-9)
    figures["tx_pout_dbm"] = float(measure.dbm(abs(v_ant) ** 2 / (2 * measure.R_PORT)))
    for name, (edge, stop, final, node) in edges.items():
        figures[name] = 1e9 * measure.settling_time(time, table[node], edge * 1e-9, stop * 1e-9,
                                                    (final[0] * 1e-9, final[1] * 1e-9))
    figures["lna_vgs_peak_v"] = float(max(np.max(np.abs(table[name])) for name in ("vgs1", "vgs2")))
    figures["lna_vgd_peak_v"] = float(max(np.max(np.abs(table[name])) for name in ("vgd1", "vgd2")))
    return figures


# 8 dBm - G and 1 dB above, timed as the tx plateaus
VSWR_PLATEAUS_NS = tuple((TX_START_NS + index * TX_PLATEAU_NS, TX_START_NS + (index + 1) * TX_PLATEAU_NS)
                         for index in range(2))
VSWR_WINDOW_NS = 5.0
# each figure is the largest magnitude of its columns over both plateaus
VSWR_PEAKS = {
    "lna_vgs_peak_v": ("vgs1", "vgs2"),
    "lna_vgd_peak_v": ("vgd1", "vgd2"),
    "pa_input_vds_peak_v": ("pa_vds1",),
    "pa_input_vgd_peak_v": ("pa_vgd1",),
    "pa_cascode_vds_peak_v": ("pa_vds2",),
    "pa_cascode_vgs_peak_v": ("pa_vgs2",),
    "pa_cascode_vgd_peak_v": ("pa_vgd2",),
}


def vswr(folder):
    """Device peaks over both plateaus, and the power each plateau delivers
    into the antenna's resistance."""
    r_antenna = printed(folder / "run.log", "antenna_r_ohm")
    if not r_antenna > 0:
        raise measure.MeasureError(f"antenna resistance {r_antenna} ohm is not positive")
    columns = [column for names in VSWR_PEAKS.values() for column in names]
    table = measure.read_table(folder / "vswr.data", ["time", "v(ant)"] + columns)
    time = table["time"]
    start, stop = VSWR_PLATEAUS_NS[0][0] * 1e-9, VSWR_PLATEAUS_NS[-1][1] * 1e-9
    if time[-1] < stop - 1e-12:
        raise measure.MeasureError(f"the run ends at {time[-1]:.4g} s, before the last plateau does")
    mask = measure.window(time, start, stop)
    figures = {name: float(max(np.max(np.abs(table[column][mask])) for column in names))
               for name, names in VSWR_PEAKS.items()}
    for index, (first, last) in enumerate(VSWR_PLATEAUS_NS):
        v_ant = measure.fundamental(time, table["v(ant)"], (last - VSWR_WINDOW_NS) * 1e-9, last * 1e-9)
        figures[f"pout_{index}_dbm"] = float(measure.dbm(abs(v_ant) ** 2 / (2 * r_antenna)))
        figures[f"v_ant_{index}_v"] = float(abs(v_ant))
    return figures


BENCHES = {"rx": rx, "tx": tx, "stability": stability, "frontend": frontend, "vswr": vswr}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a top-level bench from its run folder")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    folder = Path(args.folder) if args.folder else run_folder()
    try:
        figures = BENCHES[args.bench](folder)
    except (measure.MeasureError, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
