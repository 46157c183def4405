# ----------------------------------------------------------------------------
# optimiser.py : loss-aware switchless PALNA network, both modes at once
# ----------------------------------------------------------------------------
# The network is written as ABCD matrices of each mode (Abdomerovic,
# Silicon-Based PALNA Transmit/Receive Circuits, section 5.2, equations 5.1 to
# 5.4) and judged by transducer gain (5.14) and the receive noise figure from
# the LNA's noise parameters. Coil and MIM loss follow their values.
import argparse
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from palna import network as nw
from palna import noise
from palna.blocks import FREQUENCIES, Blocks

SEED = 1
GENERATIONS = 150
POPULATION = 30

# budgets the objective is normalised to, at tt and at the other corners
# At 1.98 V the off cascode's gate-drain voltage is already 1.78 V of DC
# (VDD against its 0.2 V gate), so the fast corners keep 0.1 V under the
# 1.98 V rating instead of the 1.75 V that tt keeps.
@dataclass(frozen=True)
class Budget:
    rx_noise_loss_db: float
    rx_gain_db: float
    rx_s11_db: float
    tx_loss_db: float
    stress_v: float


TYPICAL = Budget(rx_noise_loss_db=2.0, rx_gain_db=13.0, rx_s11_db=-10.0, tx_loss_db=1.0, stress_v=1.75)
EXTREME = Budget(rx_noise_loss_db=2.5, rx_gain_db=11.0, rx_s11_db=-8.0, tx_loss_db=1.25, stress_v=1.88)
OPTIMISER_CORNERS = ("tt", "ss_hot", "ff_hot")
STRESS_DRIVE_DBM = 9.5
PA_POWER_DBM = 10.0
PA_SUPPLY_MA = 16.0                    # PA supply current at 10 dBm, pa bench at ss_cold
PA_COIL_DROP_V = 0.12                  # most DC drop on L_D that the load line allows
WIRE_RF = 30e-15                       # estimated wire load of each RF node
MIM_SPREAD = (0.89, 1.115)             # kit capacitor corners, low and high

CAP_RANGE = (0.1e-12, 5e-12)
COIL_RANGE = (0.5e-9, 20e-9)
# C_T may reach 10 pF, an array of 20 unit plates beside the PA; C_A may fall
# to 20 fF, a single 3 um plate
WIDER = {"c_t": (0.1e-12, 10e-12), "c_a": (0.02e-12, 5e-12)}


# ----------------------------------------------------------------------------
# Topologies
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Topology:
    name: str
    variables: tuple
    about: str


INVERTER = Topology(
    "inverter", ("c_t", "l_d", "c_a", "l_r", "c_n", "l_g"),
    "C_A, L_R, C_N quarter-wave inverter between the antenna and the LNA")
L_SECTION = Topology(
    "l_section", ("c_t", "l_d", "c_a", "l_r", "l_g"),
    "shunt C_A and series L_R only, with no C_N at the LNA side")
TOPOLOGIES = {topology.name: topology for topology in (INVERTER, L_SECTION)}


def bound(name):
    return WIDER.get(name, CAP_RANGE if name.startswith("c_") else COIL_RANGE)


def bounds(topology):
    return [bound(name) for name in topology.variables]


def active_bounds(topology, values, margin=0.005):
    """(variable, 'lower' or 'upper') for each value on a bound."""
    found = []
    for name in topology.variables:
        low, high = bound(name)
        if values[name] <= low * (1 + margin):
            found.append((name, "lower"))
        elif values[name] >= high * (1 - margin):
            found.append((name, "upper"))
    return found


def values_of(topology, vector):
    values = dict(zip(topology.variables, vector))
    values.setdefault("c_n", None)
    return values


def scaled(values, factor):
    """The MIMs of the network at a capacitor corner."""
    return {name: (value * factor if name.startswith("c_") and value is not None else value)
            for name, value in values.items()}


# ----------------------------------------------------------------------------
# Load line of the PA
# ----------------------------------------------------------------------------
def pa_load(blocks, l_d, supply=1.62, power_dbm=PA_POWER_DBM):
    """R = (V - V_coil - V_knee)^2 / (2 P) at the low supply."""
    power = 1e-3 * 10 ** (power_dbm / 10)
    v_coil = nw.coil_resistance(l_d) * PA_SUPPLY_MA * 1e-3
    if v_coil > PA_COIL_DROP_V:
        raise ValueError(f"L_D drops {v_coil:.3f} V at {PA_SUPPLY_MA} mA")
    swing = supply - v_coil - blocks.pa_knee
    if swing <= 0:
        raise ValueError(f"no swing left: knee {blocks.pa_knee} V, coil drop {v_coil:.3f} V")
    return swing ** 2 / (2 * power)


# ----------------------------------------------------------------------------
# Admittances of the off amplifiers
# ----------------------------------------------------------------------------
def y_wire(f):
    return 2j * np.pi * f * WIRE_RF


def y_pa_off(blocks, f):
    return blocks.pa_goff + 2j * np.pi * f * blocks.pa_coff + y_wire(f)


def y_tx_off(blocks, values, f):
    """The off-PA branch seen from the antenna node (5.4): C_T into L_D and the off drain."""
    y_drain = 1 / nw.z_coil(f, values["l_d"]) + y_pa_off(blocks, f)
    return 1 / (nw.z_mim(f, values["c_t"]) + 1 / y_drain)


def lna_branch(values, f):
    """ABCD from the antenna node to the LNA input, the L of (5.2) and (5.3)."""
    return nw.cascade(nw.series(nw.z_coil(f, values["l_r"])), nw.shunt(y_node_n(values, f)),
                      nw.series(nw.z_coil(f, values["l_g"])), nw.shunt(y_wire(f)))


def y_node_n(values, f):
    y = y_wire(f)
    if values["c_n"] is not None:
        y = y + 1 / nw.z_mim(f, values["c_n"])
    return y


def y_rx_off(blocks, values, f, large=True):
    """The off-LNA branch seen from the antenna node (5.2)."""
    z_off = blocks.complex("lna_zoff_large" if large else "lna_zoff")
    abcd = lna_branch(values, f)
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return (c * z_off + d) / (a * z_off + b)


# ----------------------------------------------------------------------------
# Receive mode
# ----------------------------------------------------------------------------
def receive_elements(blocks, values, f):
    """(ABCD, noise correlation) of each element from the antenna to the LNA input."""
    t = blocks.temperature + 273.15
    y_a = 1 / nw.z_mim(f, values["c_a"]) + y_tx_off(blocks, values, f) + y_wire(f)
    z_r = nw.z_coil(f, values["l_r"])
    y_n = y_node_n(values, f)
    z_g = nw.z_coil(f, values["l_g"])
    y_in = y_wire(f)
    return [
        (nw.shunt(y_a), noise.shunt_noise(y_a, t)),
        (nw.series(z_r), noise.series_noise(z_r, t)),
        (nw.shunt(y_n), noise.shunt_noise(y_n, t)),
        (nw.series(z_g), noise.series_noise(z_g, t)),
        (nw.shunt(y_in), noise.shunt_noise(y_in, t)),
    ]


def chain(elements):
    abcd = np.broadcast_to(np.eye(2, dtype=complex), elements[0][0].shape).copy()
    correlation = np.zeros_like(abcd)
    for element, element_noise in elements:
        correlation = noise.cascade(abcd, correlation, element_noise)
        abcd = abcd @ element
    return abcd, correlation


def receive(blocks, values, frequencies=FREQUENCIES):
    """Gain, match and noise of the whole receive path, antenna to RFOUT."""
    f = np.asarray(frequencies)
    net_abcd, net_noise = chain(receive_elements(blocks, values, f))
    lna_abcd = nw.abcd_from_s(blocks.s_matrix("lna_s"))
    total = net_abcd @ lna_abcd
    gain = nw.db10(nw.transducer_gain(total, nw.Z0_PORT, nw.Z0_PORT))
    z_in = nw.input_impedance(total, nw.Z0_PORT)
    s11 = 20 * np.log10(np.abs((z_in - nw.Z0_PORT) / (z_in + nw.Z0_PORT)))
    centre = int(np.argmin(np.abs(f - nw.F0)))
    yopt = complex(*blocks.lna_yopt)
    lna_noise = noise.from_parameters(blocks.lna_fmin, blocks.lna_rn, yopt)
    correlation = noise.cascade(net_abcd[centre], net_noise[centre], lna_noise)
    nf = nw.db10(noise.noise_factor(correlation, nw.Z0_PORT))
    z_lna = nw.input_impedance(lna_abcd[centre], nw.Z0_PORT)
    return {
        "gain_db": gain,
        "s11_db": s11,
        "nf_db": float(nf),
        "noise_loss_db": float(nf - nw.db10(blocks.lna_fmin)),
        "network_loss_db": float(-nw.db10(nw.transducer_gain(net_abcd[centre], nw.Z0_PORT, z_lna))),
        "z_source": complex(nw.output_impedance(net_abcd[centre], nw.Z0_PORT)),
        "eta_max": float(kq_efficiency(net_abcd[centre])),
    }


# ----------------------------------------------------------------------------
# Transmit mode
# ----------------------------------------------------------------------------
def transmit_abcd(blocks, values, f):
    """PA drain (port 1) to the antenna (port 2), equation 5.1 with the drain's own C."""
    y_p = 1 / nw.z_coil(f, values["l_d"]) + 2j * np.pi * f * blocks.pa_cd + y_wire(f)
    y_a = 1 / nw.z_mim(f, values["c_a"]) + y_rx_off(blocks, values, f) + y_wire(f)
    return nw.cascade(nw.shunt(y_p), nw.series(nw.z_mim(f, values["c_t"])), nw.shunt(y_a))


def transmit(blocks, values, f=nw.F0):
    abcd = transmit_abcd(blocks, values, f)
    r_load = pa_load(blocks, values["l_d"])
    gain = nw.transducer_gain(abcd, r_load, nw.Z0_PORT)
    return {
        "loss_db": float(-nw.db10(gain)),
        "r_opt": r_load,
        "z_load": complex(nw.input_impedance(abcd, nw.Z0_PORT)),
        "eta_max": float(kq_efficiency(abcd)),
    }


def off_lna_stress(blocks, values, drive_dbm=STRESS_DRIVE_DBM, f=nw.F0):
    """Peak |Vgs| or |Vgd| of the off LNA with drive_dbm delivered to the antenna."""
    v_antenna = np.sqrt(2 * nw.Z0_PORT * 1e-3 * 10 ** (drive_dbm / 10))
    z_off = blocks.complex("lna_zoff_large")
    abcd = lna_branch(values, f)
    v_in = v_antenna / abs(abcd[0, 0] + abcd[0, 1] / z_off)
    scale = v_in / blocks.lna_vin_pk
    return max(abs(mid) + swing * scale for mid, swing in blocks.lna_stress.values())


# ----------------------------------------------------------------------------
# Terminations that the network presents to the drawn amplifiers
# ----------------------------------------------------------------------------
def source_at_n(blocks, values, f=nw.F0):
    """Receive: the antenna, the off PA and the inverter seen from N."""
    elements = receive_elements(blocks, values, np.asarray([f]))[:3]
    abcd = chain(elements)[0][0]
    return complex(nw.output_impedance(abcd, nw.Z0_PORT))


def load_at_p(blocks, values, f=nw.F0):
    """Transmit: C_T, the off LNA and the antenna seen from P, without L_D and the drain."""
    y_a = 1 / nw.z_mim(f, values["c_a"]) + y_rx_off(blocks, values, f) + y_wire(f) + 1 / nw.Z0_PORT
    return complex(1 / (y_wire(f) + 1 / (nw.z_mim(f, values["c_t"]) + 1 / y_a)))


def terminations(blocks, values):
    z_n, z_p = source_at_n(blocks, values), load_at_p(blocks, values)
    return {"z_n_re": z_n.real, "z_n_im": z_n.imag, "z_p_re": z_p.real, "z_p_im": z_p.imag}


# ----------------------------------------------------------------------------
# kQ bound (5.9, 5.10)
# ----------------------------------------------------------------------------
def kq_efficiency(abcd):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    z11, z12, z21, z22 = a / c, (a * d - b * c) / c, 1 / c, d / c
    determinant = np.real(z11) * np.real(z22) - np.real(z12) * np.real(z21)
    kq = np.abs(z21) / np.sqrt(determinant)
    theta = np.arctan(kq) / 2
    return np.tan(theta) ** 2


# ----------------------------------------------------------------------------
# Objective
# ----------------------------------------------------------------------------
def budget_of(blocks):
    return TYPICAL if blocks.corner == "tt" else EXTREME


def shortfalls(blocks, values):
    """Each mode's shortfall, normalised to its corner's budget (zero or less is met)."""
    budget = budget_of(blocks)
    rx = receive(blocks, values)
    tx = transmit(blocks, values)
    rx_short = max(rx["noise_loss_db"] / budget.rx_noise_loss_db,
                   1 + (budget.rx_gain_db - float(np.min(rx["gain_db"]))) / budget.rx_gain_db,
                   1 + (float(np.max(rx["s11_db"])) - budget.rx_s11_db) / abs(budget.rx_s11_db))
    tx_short = tx["loss_db"] / budget.tx_loss_db
    return {"receive": rx_short, "transmit": tx_short}


def worst(results):
    """The worst entry, by value; ties keep the first name in sorted order."""
    if not results:
        raise ValueError("no results")
    return max(sorted(results.items()), key=lambda item: item[1])


def stress_peak(blocks, values):
    return max(off_lna_stress(blocks, scaled(values, factor)) for factor in MIM_SPREAD)


def stress_excess(blocks, values):
    return max(0.0, stress_peak(blocks, values) - budget_of(blocks).stress_v)


def objective(vector, corners, topology):
    """The worst mode at the worst corner, with the stress of every corner as a penalty."""
    values = values_of(topology, vector)
    try:
        modes = {f"{blocks.corner} {mode}": shortfall for blocks in corners
                 for mode, shortfall in shortfalls(blocks, values).items()}
        excess = max(stress_excess(blocks, values) for blocks in corners)
        return worst(modes)[1] + 20 * excess
    except (ValueError, FloatingPointError, ZeroDivisionError):
        return 1e3


def optimise(corners, topology=INVERTER, generations=GENERATIONS, seed=SEED, workers=1):
    """Differential evolution over every corner's block data at once.

    With deferred updating the result does not depend on the worker count.
    """
    result = differential_evolution(objective, bounds(topology), args=(corners, topology), seed=seed,
                                    maxiter=generations, popsize=POPULATION, tol=1e-8, polish=True,
                                    updating="deferred", workers=workers)
    return values_of(topology, result.x), float(result.fun)


def corner_summary(blocks, values):
    rx = receive(blocks, values)
    tx = transmit(blocks, values)
    return {
        "rx_nf_db": rx["nf_db"],
        "rx_noise_loss_db": rx["noise_loss_db"],
        "rx_network_loss_db": rx["network_loss_db"],
        "rx_gain_min_db": float(np.min(rx["gain_db"])),
        "rx_s11_max_db": float(np.max(rx["s11_db"])),
        "rx_eta_max": rx["eta_max"],
        "tx_loss_db": tx["loss_db"],
        "tx_r_opt": tx["r_opt"],
        "tx_load_re": tx["z_load"].real,
        "tx_load_im": tx["z_load"].imag,
        "tx_eta_max": tx["eta_max"],
        "stress_v": stress_peak(blocks, values),
    }


# worst of each figure over the corners, and which way is worse
WORST = {"rx_nf_db": max, "rx_gain_min_db": min, "rx_s11_max_db": max, "tx_loss_db": max, "stress_v": max}


def summary(corners, values):
    """Figures at tt (the first corner) and the worst of some over all corners."""
    each = {blocks.corner: corner_summary(blocks, values) for blocks in corners}
    figures = dict(each[corners[0].corner])
    for key, pick in WORST.items():
        figures[f"{key}_worst"] = pick(figures_at[key] for figures_at in each.values())
    return figures


# ----------------------------------------------------------------------------
# Loss table and command
# ----------------------------------------------------------------------------
TABLE_ROWS = (
    ("rx_nf_db", "receive NF, antenna to RFOUT (dB)"),
    ("rx_noise_loss_db", "receive NF above the LNA's Fmin (dB)"),
    ("rx_network_loss_db", "receive network transducer loss (dB)"),
    ("rx_eta_max", "receive kQ efficiency bound"),
    ("rx_gain_min_db", "receive gain, lowest in band (dB)"),
    ("rx_s11_max_db", "receive S11, highest in band (dB)"),
    ("tx_loss_db", "transmit transducer loss, drain to antenna (dB)"),
    ("tx_eta_max", "transmit kQ efficiency bound"),
    ("tx_r_opt", "PA load from the load line (ohm)"),
    ("tx_load_re", "load at the PA drain, real part (ohm)"),
    ("tx_load_im", "load at the PA drain, imaginary part (ohm)"),
    ("stress_v", "off-LNA peak |Vgs| or |Vgd| at 9.5 dBm (V)"),
    ("rx_nf_db_worst", "receive NF, worst corner (dB)"),
    ("rx_gain_min_db_worst", "receive gain, worst corner (dB)"),
    ("rx_s11_max_db_worst", "receive S11, worst corner (dB)"),
    ("tx_loss_db_worst", "transmit loss, worst corner (dB)"),
    ("stress_v_worst", "off-LNA stress, worst corner (V)"),
)

# why a value may end on its bound
BOUND_REASONS = {
    ("c_t", "upper"): "C_T wants to be a near-short at the carrier, so that the PA drain coil "
                      "alone sets the drain load and the off PA's drain capacitance works as "
                      "the inverter's shunt capacitance at A.",
    ("c_a", "lower"): "the off PA's drain capacitance, seen through C_T, already gives A more "
                      "shunt capacitance than the inverter needs, so C_A is left as small as "
                      "it can be drawn.",
}


RX_S11_LIMIT_DB = -7.0               # the specification's receive S11


def kept_paragraph(results):
    """Why the inverter is written to the cells, in words that follow the figures."""
    others = [name for name in results if name != INVERTER.name]
    words = [f"The {INVERTER.name} optimum is written to the cells."]
    for name in others:
        figures = results[name]["summary"]
        if figures["rx_s11_max_db_worst"] > RX_S11_LIMIT_DB:
            words.append(f"The {name} optimum misses the receive S11 limit of {RX_S11_LIMIT_DB:g} dB at its "
                         f"worst corner ({figures['rx_s11_max_db_worst']:.2f} dB), although its worst "
                         f"normalised shortfall, {results[name]['score']:.3f} against "
                         f"{results[INVERTER.name]['score']:.3f}, is smaller.")
        else:
            words.append(f"The {name} optimum scores {results[name]['score']:.3f} against "
                         f"{results[INVERTER.name]['score']:.3f}.")
    return textwrap.wrap(" ".join(words), 79) + [""]


def loss_table(results, command, corners):
    names = list(results)
    width = max(len(label) for _key, label in TABLE_ROWS)
    rule = "=" * width + "  " + "  ".join("=" * 12 for _ in names)
    lines = [
        ".. Generated by `" + command + "`; regenerate it rather than edit it.",
        "",
        "Losses of the network topologies",
        "================================",
        "",
        "The optimiser was run on each topology with the same block data, seed and",
        "generation count, against the worst of the corners " + ", ".join(corners) + ".",
        "The table below gives each optimum at " + corners[0] + " and the worst corner's",
        "figures, from the ABCD matrices with Q = 10 coils and MIM plate resistance.",
        "",
        rule,
        f"{'figure':<{width}}  " + "  ".join(f"{name:<12}" for name in names),
        rule,
    ]
    for key, label in TABLE_ROWS:
        row = f"{label:<{width}}  "
        row += "  ".join(f"{results[name]['summary'][key]:<12.3f}" for name in names)
        lines.append(row)
    lines.append(rule)
    lines.append("")
    lines += kept_paragraph(results)
    lines.append("Element values of each optimum follow, with the optimiser's bounds.")
    lines.append("")
    bound_rule = rule + "  " + "=" * 14
    lines.append(bound_rule)
    lines.append(f"{'element':<{width}}  " + "  ".join(f"{name:<12}" for name in names) + "  bounds")
    lines.append(bound_rule)
    for variable in INVERTER.variables:
        unit, factor = ("pF", 1e12) if variable.startswith("c_") else ("nH", 1e9)
        row = f"{variable.upper() + ' (' + unit + ')':<{width}}  "
        cells = []
        for name in names:
            value = results[name]["values"].get(variable)
            cells.append(f"{value * factor:<12.3f}" if value is not None else f"{'none':<12}")
        low, high = bound(variable)
        lines.append(row + "  ".join(cells) + f"  {low * factor:g} to {high * factor:g}")
    lines.append(bound_rule)
    lines.append("")
    for name in names:
        active = active_bounds(TOPOLOGIES[name], results[name]["values"])
        if not active:
            lines.append(f"No value of the {name} optimum sits on a bound.")
            lines.append("")
            continue
        lines.append(f"Values of the {name} optimum on a bound:")
        lines.append("")
        for variable, side in active:
            reason = BOUND_REASONS.get((variable, side), "no reason is recorded for this bound.")
            lines += textwrap.wrap(f"- {variable.upper()} on its {side} bound: {reason}", 79,
                                   subsequent_indent="  ")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="optimise the shared PALNA network")
    parser.add_argument("--corners", default=",".join(OPTIMISER_CORNERS),
                        help="corners of the block data, typical first")
    parser.add_argument("--blocks", nargs="+", help="block data saved by an earlier run (JSON), typical first")
    parser.add_argument("--run", default="build/optimiser", help="run folder")
    parser.add_argument("--generations", type=int, default=GENERATIONS)
    parser.add_argument("--workers", type=int, default=None, help="default: every core this process may use")
    parser.add_argument("--write", action="store_true", help="write the network files and the loss table")
    parser.add_argument("--out", help="folder for the written files (default: their places in the tree)")
    args = parser.parse_args(argv)

    from palna import blocks as block_benches
    from palna import netlist
    from palna.spice import ROOT, cores

    run = Path(args.run)
    if args.blocks:
        corners = [Blocks.load(path) for path in args.blocks]
    else:
        corners = block_benches.run_corners(args.corners.split(","), run / "benches")
        for blocks in corners:
            blocks.save(run / f"blocks.{blocks.corner}.json")

    command = "make network"
    results = {}
    for topology in TOPOLOGIES.values():
        values, score = optimise(corners, topology, generations=args.generations,
                                 workers=args.workers or cores())
        results[topology.name] = {"values": values, "score": score, "summary": summary(corners, values)}
        print(f"{topology.name}: score {score:.3f}")
        for key, value in results[topology.name]["summary"].items():
            print(f"  {key} = {value:.4g}")
        for key, value in values.items():
            if value is not None:
                print(f"  {key} = {value:.4g}")

    if args.write:
        places = {"cell": ROOT / "cells", "coils": ROOT / "models", "table": ROOT / "doc"}
        if args.out:
            places = {key: Path(args.out) for key in places}
            Path(args.out).mkdir(parents=True, exist_ok=True)
        best = results[INVERTER.name]["values"]
        netlist.write_network(best, places["cell"] / "palna_net.spice",
                              places["coils"] / "palna_network.spice", command,
                              terminations(corners[0], best))
        (places["table"] / "loss_table.rst").write_text(
            loss_table(results, command, [blocks.corner for blocks in corners]))


if __name__ == "__main__":
    main()
