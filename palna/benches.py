# ----------------------------------------------------------------------------
# benches.py : figures computed after the top-level benches
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys
from dataclasses import dataclass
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
# Device probes
# ----------------------------------------------------------------------------
# Gate, drain and source of every probed device, as nodes of the tx, vswr and
# frontend decks, which save each node named here. Each group prints its
# worst |Vgs|, |Vgd| and |Vds|, and its rows hold them to the group's rating
# (1.98 V for thin oxide, 5.0 V on the gate of a g5v0d10v5 device).
PROBES = {
    # device        group          gate                  drain                 source
    "lna_xm1":      ("lna_devices", "xdut.lna_gate",      "xdut.lna_mid",       "xdut.lna_src"),
    "lna_xmdum":    ("lna_devices", "xdut.lna_gate",      "xdut.lna_src",       "xdut.lna_src"),
    "lna_xm2":      ("lna_devices", "xdut.xlna.casg",     "xdut.lna_drn",       "xdut.lna_mid"),
    "lna_xmsw":     ("lna_devices", "xdut.xlna.transmit", "xdut.xlna.sw",       "xdut.lna_src"),
    "lna_xmtxn":    ("lna_devices", "xdut.vcas_lna",      "xdut.xlna.transmit", "vss"),
    "lna_xmtxp":    ("lna_devices", "xdut.vcas_lna",      "xdut.xlna.lift",     "vdd"),
    "lna_xmhold":   ("lna_devices", "xdut.xlna.transmit", "xdut.lna_src",       "vss"),
    "lna_xmholdm":  ("lna_devices", "xdut.xlna.transmit", "xdut.lna_mid",       "vss"),
    "lna_xmclamp1": ("lna_devices", "xdut.xlna.casg",     "xdut.xlna.casg",     "xdut.xlna.clamp"),
    "lna_xmclamp2": ("lna_devices", "xdut.xlna.clamp",    "xdut.xlna.clamp",    "vss"),
    "pa_xm1":       ("pa_input",    "xdut.pa_gate",       "xdut.xpa.x",         "vsspa"),
    "pa_xm2":       ("pa_cascode",  "xdut.xpa.cg",        "xdut.p",             "xdut.xpa.x"),
    "pa_xmstop":    ("pa_switches", "xdut.xpa.stop_gate", "xdut.xpa.cg",        "vsspa"),
    "pa_xmstopn":   ("pa_switches", "xdut.vcas_pa",       "xdut.xpa.stop",      "vsspa"),
    "pa_xmstopp":   ("pa_switches", "xdut.vcas_pa",       "xdut.xpa.stop",      "vddpa"),
    "pa_xmreset":   ("pa_switches", "xdut.vcas_pa",       "xdut.xpa.stop_gate", "vsspa"),
    "pa_xsw":       ("pa_switches", "xdut.xpa.cg",        "xdut.xpa.dd",        "vsspa"),
    "bias_xmrelup": ("bias_release", "xdut.xbias.mode_bar",  "xdut.xbias.release_rc",  "vdd"),
    "bias_xmreldn": ("bias_release", "xdut.xbias.mode_bar",  "xdut.xbias.release_leg", "vss"),
    "bias_xmreln1": ("bias_release", "xdut.xbias.release_rc", "xdut.xbias.release_bar", "vss"),
    "bias_xmrelp1": ("bias_release", "xdut.xbias.release_rc", "xdut.xbias.release_bar", "vdd"),
    "bias_xmreln2": ("bias_release", "xdut.xbias.release_bar", "xdut.xbias.tx_late",   "vss"),
    "bias_xmrelp2": ("bias_release", "xdut.xbias.release_bar", "xdut.xbias.tx_late",   "vdd"),
    "bias_xmrenn2": ("bias_release", "xdut.xbias.tx_late",   "xdut.xbias.rx_enable",   "vss"),
    "bias_xmrenp2": ("bias_release", "xdut.xbias.tx_late",   "xdut.xbias.rx_enable",   "xdut.xbias.rx_stack"),
}
# the amplifier pair of the off LNA, which the locked tx rows and the older
# rows of the project name lna_vgs and lna_vgd
LNA_PAIR = ("lna_xm1", "lna_xm2")
STRESS_TERMS = ("vgs", "vgd", "vds")


def probe_columns():
    """Data columns of every node that the probe table names."""
    nodes = sorted({node for _, *terminals in PROBES.values() for node in terminals})
    return [f"v({node})" for node in nodes]


def device_peaks(table, mask=None):
    """Peak magnitude of Vgs, Vgd and Vds of every probed device."""
    peaks = {}
    for device, (_, gate, drain, source) in PROBES.items():
        v_gate, v_drain, v_source = (table[f"v({node})"] for node in (gate, drain, source))
        voltages = {"vgs": v_gate - v_source, "vgd": v_gate - v_drain, "vds": v_drain - v_source}
        peaks[device] = {term: float(np.max(np.abs(values if mask is None else values[mask])))
                         for term, values in voltages.items()}
    return peaks


def members(group):
    return [device for device, (name, *_) in PROBES.items() if name == group]


def worst(peaks, devices, term):
    """Largest peak of one term over the devices named."""
    values = [peaks[device][term] for device in devices]
    if not values:
        raise measure.MeasureError(f"no device to take the worst {term} of")
    return max(values)


def stress_figures(peaks, suffix="peak_v"):
    """Peaks of every device and the worst of each group, with the LNA pair's
    as lna_vgs and lna_vgd."""
    figures = {}
    for device in PROBES:
        for term in STRESS_TERMS:
            figures[f"{device}_{term}_{suffix}"] = peaks[device][term]
    for group in dict.fromkeys(group for group, *_ in PROBES.values()):
        for term in STRESS_TERMS:
            figures[f"{group}_{term}_{suffix}"] = worst(peaks, members(group), term)
    for term in ("vgs", "vgd"):
        figures[f"lna_{term}_{suffix}"] = worst(peaks, LNA_PAIR, term)
    return figures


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


TX_TARGET_DBM = 8.0
TX_COLUMNS = ["time", "v(ant)", "v(rfin)", "i(vrfin)", "pdc"]


def plateau_peaks(table, row):
    return device_peaks(table, measure.window(table["time"], row["start"], row["stop"]))


def tx(folder):
    """Plateau figures; those that need 8 dBm bracketed are left out when it is not."""
    gain_db = printed(folder / "run.log", "gain_ac_db")
    overdrive_db = printed(folder / "run.log", "overdrive_db")
    table = measure.read_table(folder / "tx_plateaus.data", TX_COLUMNS + probe_columns())
    available = [TX_TARGET_DBM - gain_db + overdrive_db + step for step in TX_PLATEAUS_DB]
    rows = measure.plateau_rows(table, tx_windows(), gain_db, available)
    figures = {"pout_dbm": rows[-1]["pout_dbm"]}
    for index, row in enumerate(rows):
        figures[f"pout_{index}_dbm"] = row["pout_dbm"]
        figures[f"compression_{index}_db"] = row["compression_db"]
    top = plateau_peaks(table, rows[-1])
    for term in ("vgs", "vgd"):
        figures[f"lna_{term}_top_v"] = worst(top, LNA_PAIR, term)
        figures[f"lna_devices_{term}_top_v"] = worst(top, members("lna_devices"), term)
    try:
        at_target = measure.interpolated(rows, TX_TARGET_DBM)
        at_target.update(stress_figures(plateau_peaks(table, measure.first_reaching(rows, TX_TARGET_DBM))))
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
FRONTEND_COLUMNS = ["time", "v(ant)", "v(rfout)"]

# Mode sequence of the frontend deck, in ns. MODE rises at FRONTEND_EDGE_NS
# and falls burst_ns later, each on a 1 ns ramp that it crosses halfway. The
# carrier rises carrier_lead_ns before the rise and ramps down from
# carrier_lag_ns after the fall. The transmit window closes the burst, after
# the PA enable (at most PA_ENABLE_NS after the edge) and three bias time
# constants. The receive window opens after the carrier has gone and no
# earlier than the recovery row allows, and the run ends 1 ns after it.
FRONTEND_EDGE_NS = 50.0
PA_ENABLE_NS = 29.0
FRONTEND_RAMP_NS = 1.0
FRONTEND_TX_WINDOW_NS = 5.0
FRONTEND_RX_WINDOW_NS = 20.0
FRONTEND_RX_RECOVERY_NS = 100.0
FRONTEND_RX_SETTLE_NS = 10.0
FRONTEND_BEFORE_NS = 10.0
SPUR_BAND_HZ = (4e9, 20e9)


@dataclass(frozen=True)
class FrontendTiming:
    rx_before: tuple | None
    rx_after: tuple
    burst: tuple
    spurs: tuple
    fall: float
    end: float
    edges: dict


def frontend_windows(burst_ns, lead_ns=30.0, lag_ns=100.0):
    """Measurement windows of the mode sequence, in ns.

    Each switching time runs from the MODE edge until the carrier stays
    within 1 dB of its amplitude in that mode's final window. Content above
    4 GHz at the antenna is read once the carrier has ramped down.
    """
    edge = FRONTEND_EDGE_NS
    if not 0.0 <= lead_ns <= edge - FRONTEND_RAMP_NS:
        raise measure.MeasureError(f"a carrier lead of {lead_ns} ns does not fit before the transmit edge")
    if not lag_ns >= 0.0:
        raise measure.MeasureError(f"a carrier lag of {lag_ns} ns ends before the receive edge")
    settled = edge + PA_ENABLE_NS + 3 * PA_BIAS_TAU_NS
    fall = edge + burst_ns
    burst = (fall - FRONTEND_RAMP_NS - FRONTEND_TX_WINDOW_NS, fall - FRONTEND_RAMP_NS)
    if burst[0] < settled:
        raise measure.MeasureError(f"a burst of {burst_ns} ns leaves no settled transmit window")
    carrier_off = fall + lag_ns + FRONTEND_RAMP_NS
    rx_start = max(fall + FRONTEND_RX_RECOVERY_NS, carrier_off + FRONTEND_RX_SETTLE_NS - FRONTEND_RAMP_NS)
    rx_after = (rx_start, rx_start + FRONTEND_RX_WINDOW_NS)
    end = rx_after[1] + FRONTEND_RAMP_NS
    before_stop = edge - lead_ns - FRONTEND_RAMP_NS
    rx_before = (FRONTEND_BEFORE_NS, before_stop) if before_stop - FRONTEND_BEFORE_NS >= 4.0 else None
    edges = {
        "tx_turn_on_ns": (edge + 0.5, burst[1], burst, "v(ant)"),
        "rx_recovery_ns": (fall + 0.5, rx_after[1], rx_after, "v(rfout)"),
    }
    return FrontendTiming(rx_before, rx_after, burst, (carrier_off + FRONTEND_RAMP_NS, end), fall, end, edges)


def receive_gain_db(time, v_out, window_ns):
    v_fundamental = measure.fundamental(time, v_out, window_ns[0] * 1e-9, window_ns[1] * 1e-9)
    return float(20 * np.log10(2 * abs(v_fundamental) / FRONTEND_SOURCE_V))


def frontend(folder):
    log = folder / "run.log"
    timing = frontend_windows(printed(log, "burst_ns"), printed(log, "carrier_lead_ns"),
                              printed(log, "carrier_lag_ns"))
    table = measure.read_table(folder / "frontend.data", FRONTEND_COLUMNS + probe_columns())
    time = table["time"]
    if time[-1] < (timing.end - 0.01) * 1e-9:
        raise measure.MeasureError(f"the run ends at {time[-1]:.4g} s, before its receive window does")

    # gains and transmit output
    figures = {}
    if timing.rx_before:
        figures["rx_gain_before_db"] = receive_gain_db(time, table["v(rfout)"], timing.rx_before)
    figures["rx_gain_db"] = receive_gain_db(time, table["v(rfout)"], timing.rx_after)
    v_ant = measure.fundamental(time, table["v(ant)"], timing.burst[0] * 1e-9, timing.burst[1] * 1e-9)
    figures["tx_pout_dbm"] = float(measure.dbm(abs(v_ant) ** 2 / (2 * measure.R_PORT)))

    # switching times
    for name, (edge, stop, final, node) in timing.edges.items():
        figures[name] = 1e9 * measure.settling_time(time, table[node], edge * 1e-9, stop * 1e-9,
                                                    (final[0] * 1e-9, final[1] * 1e-9))

    # antenna above 4 GHz after the carrier
    centres, amplitudes = measure.spur_envelope(time, table["v(ant)"], timing.spurs[0] * 1e-9,
                                                timing.spurs[1] * 1e-9, *SPUR_BAND_HZ)
    peak = int(np.argmax(amplitudes))
    figures["ant_spur_first_mv"] = 1e3 * float(amplitudes[0])
    figures["ant_spur_peak_mv"] = 1e3 * float(amplitudes[peak])
    figures["ant_spur_peak_ns"] = 1e9 * float(centres[peak]) - timing.fall
    figures["ant_spur_last_mv"] = 1e3 * float(amplitudes[-1])
    figures["ant_spur_growth_db"] = float(20 * np.log10(amplitudes[peak] / amplitudes[0]))

    figures.update(stress_figures(device_peaks(table)))
    return figures


# 8 dBm - G and 1 dB above, timed as the tx plateaus
VSWR_PLATEAUS_NS = tuple((TX_START_NS + index * TX_PLATEAU_NS, TX_START_NS + (index + 1) * TX_PLATEAU_NS)
                         for index in range(2))
VSWR_WINDOW_NS = 5.0


def vswr(folder):
    """Device peaks over both plateaus, and the power each plateau delivers
    into the antenna's resistance."""
    r_antenna = printed(folder / "run.log", "antenna_r_ohm")
    if not r_antenna > 0:
        raise measure.MeasureError(f"antenna resistance {r_antenna} ohm is not positive")
    table = measure.read_table(folder / "vswr.data", ["time", "v(ant)"] + probe_columns())
    time = table["time"]
    start, stop = VSWR_PLATEAUS_NS[0][0] * 1e-9, VSWR_PLATEAUS_NS[-1][1] * 1e-9
    if time[-1] < stop - 1e-12:
        raise measure.MeasureError(f"the run ends at {time[-1]:.4g} s, before the last plateau does")
    figures = stress_figures(device_peaks(table, measure.window(time, start, stop)))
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
