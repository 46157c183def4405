# ----------------------------------------------------------------------------
# model.py : scikit-rf cascade of the PALNA blocks with noise
# ----------------------------------------------------------------------------
# Noise is carried in chain (ABCD) correlation form (Hillbrand and Russer), so
# the receive NF follows from the cascade of the blocks' own noise.
import argparse
import csv
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
import skrf as rf
from skrf.network import a2s, connect, s2y

from palna import benches, measure, netlist, noise, spice
from palna import blocks as block_figures
from palna import network as nw

BAND = rf.Frequency(2.30, 2.60, 31, unit="GHz")
CARRIER = nw.F0
Z0 = nw.Z0_PORT
COIL_Q = nw.COIL_Q
NOISE_FREQUENCIES = (2.30e9, 2.44e9, 2.60e9)    # Lane fits of the lna_on bench
STRESS_DRIVE_DBM = 9.0                          # at the antenna, as the network bench
REFERENCE_A = 100e-6                            # bias reference, counted in PAE
Q_SWEEP = (5.0, 6.0, 7.0, 8.0, 10.0, 12.0, 14.0, 17.0, 20.0)
DRIVE_SWEEP_DBM = np.arange(-14.0, 4.01, 0.5)

# top-level route loads of palna_frontend (route factors of one)
ROUTE = {"ant": 30e-15, "n": 30e-15, "p": 30e-15, "lna_in": 30e-15, "rfout": 30e-15}


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Bench data files
# ----------------------------------------------------------------------------
def read_sweep(path, names):
    """Frequency and complex columns of a wrdata file.

    ngspice writes a complex vector as two columns under the same name (real,
    then imaginary); a real vector is one column.
    """
    try:
        header, values = measure.read_rows(path)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    header = [name.lower() for name in header]
    columns = {}
    for name in names:
        places = [index for index, column in enumerate(header) if column == name.lower()]
        if not places:
            raise ModelError(f"{path}: no column {name}")
        if len(places) == 1:
            columns[name] = values[:, places[0]].astype(complex)
        else:
            columns[name] = values[:, places[0]] + 1j * values[:, places[1]]
    return values[:, 0], columns


def on_band(frequency, path):
    if frequency.shape != BAND.f.shape or not np.allclose(frequency, BAND.f, rtol=1e-6):
        raise ModelError(f"{path}: frequencies are not the model's band of {BAND.npoints} points")


def complex_pairs(array):
    array = np.asarray(array)
    return np.stack([array.real, array.imag], -1).tolist()


def from_pairs(values, shape, name):
    try:
        array = np.asarray(values, dtype=float)
        array = array[..., 0] + 1j * array[..., 1]
    except (ValueError, TypeError, IndexError):
        raise ModelError(f"block data {name} is not a list of [re, im] pairs") from None
    if array.shape != shape:
        raise ModelError(f"block data {name} has shape {array.shape}, expected {shape}")
    return array


# ----------------------------------------------------------------------------
# Block data of one corner
# ----------------------------------------------------------------------------
@dataclass
class BlockData:
    corner: str
    temperature: float              # C
    vdd: float
    lna_s: list                     # IN to OUT over BAND with DRN and LD routes, [f][2][2][re, im]
    lna_noise: dict                 # fmin, rn, yopt at NOISE_FREQUENCIES
    lna_current_ma: float
    lna_zoff: list                  # off LNA at IN, small signal, over BAND
    lna_zoff_large: list            # at the lna_off bench's drive, [re, im]
    lna_vin_pk: float               # carrier amplitude at IN at that drive
    lna_stress: dict                # device terminal pair: [mid, half swing]
    pa_s: list                      # RFIN to DRN over BAND
    pa_yoff: list                   # off PA at DRN over BAND
    pa_plateaus: dict               # pin_dbm, pout_dbm, idd_ma, pdrive_mw of the pa bench
    net_s: list                     # palna_net five-port over BAND
    values: dict                    # coils, plate resistances and the drain load
    coil_q: float                   # Q of every coil, in the benches and the model

    def save(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except OSError as error:
            raise ModelError(f"block data {path}: {error.strerror}") from None
        except ValueError as error:
            raise ModelError(f"block data {path} is not JSON ({error})") from None
        if not isinstance(data, dict):
            raise ModelError(f"block data {path} is not a table of fields")
        missing = [name for name in cls.__dataclass_fields__ if name not in data]
        if missing:
            raise ModelError(f"block data {path} lacks {', '.join(missing)}")
        blocks = cls(**{name: data[name] for name in cls.__dataclass_fields__})
        blocks.check(path)
        return blocks

    def check(self, path):
        points = (BAND.npoints,)
        from_pairs(self.lna_s, points + (2, 2), f"{path}: lna_s")
        from_pairs(self.pa_s, points + (2, 2), f"{path}: pa_s")
        from_pairs(self.net_s, points + (5, 5), f"{path}: net_s")
        from_pairs(self.lna_zoff, points, f"{path}: lna_zoff")
        from_pairs(self.pa_yoff, points, f"{path}: pa_yoff")
        for key in ("fmin", "rn", "yopt"):
            if key not in self.lna_noise:
                raise ModelError(f"block data {path}: lna_noise lacks {key}")
        for key in ("l_r", "l_d", "l_g", "r_c_t", "r_c_a", "r_c_n", "z_p_re", "z_p_im"):
            if not isinstance(self.values.get(key), (int, float)):
                raise ModelError(f"block data {path}: no value {key}")

    # complex views
    def array(self, name, shape):
        return from_pairs(getattr(self, name), (BAND.npoints,) + shape, name)

    @property
    def kelvin(self):
        return self.temperature + 273.15


# ----------------------------------------------------------------------------
# Network values of the top cell
# ----------------------------------------------------------------------------
NETWORK_VALUES = ("l_r", "l_d", "l_g", "r_c_t", "r_c_a", "r_c_n", "z_p_re", "z_p_im")


def network_values(root=spice.ROOT):
    try:
        values = netlist.read_params(root / "models" / "palna_network.spice")
    except (OSError, netlist.NetlistError) as error:
        raise ModelError(str(error)) from None
    missing = [name for name in NETWORK_VALUES if name not in values]
    if missing:
        raise ModelError(f"models/palna_network.spice lacks {', '.join(missing)}")
    return {name: values[name] for name in NETWORK_VALUES}


# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------
BLOCK_BENCHES = ("lna_on", "lna_off", "pa_on", "pa_off", "pa", "net_y")


def lane(figures, prefix):
    try:
        return block_figures.lna_noise(figures, "lna_on", prefix)
    except noise.NoiseFitError as error:
        raise ModelError(f"lna_on: {error}") from None


def block_data(corner_name, temperature, vdd, figures, folders, values, coil_q=COIL_Q):
    """The model's view of the blocks, from the benches' figures and data files."""
    fits = [lane(figures["lna_on"], "f_band_1"), lane(figures["lna_on"], "f_"),
            lane(figures["lna_on"], "f_band_2")]
    need = block_figures.need
    sweeps = {}
    for bench, file, names in (("lna_on", "lna_s.data", ("s_3_3", "s_4_3", "s_3_4", "s_4_4")),
                               ("pa_on", "pa_s.data", ("s11", "s21", "s12", "s22")),
                               ("lna_off", "lna_zoff.data", ("zoff",)),
                               ("pa_off", "pa_yoff.data", ("yoff",)),
                               ("net_y", "net_s.data", [f"s_{i}_{j}" for i in range(1, 6) for j in range(1, 6)])):
        path = folders[bench] / file
        frequency, columns = read_sweep(path, names)
        on_band(frequency, path)
        sweeps[bench] = [columns[name] for name in names]

    def two_port(columns):
        s11, s21, s12, s22 = columns
        return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)

    net = np.stack(sweeps["net_y"], -1).reshape(BAND.npoints, 5, 5)
    lna_off, pa = figures["lna_off"], figures["pa"]
    plateaus = {key: [] for key in ("pin_dbm", "pout_dbm", "idd_ma", "pdrive_mw")}
    index = 0
    while f"pout_dbm_{index}" in pa:
        for key in plateaus:
            plateaus[key].append(need(pa, f"{key}_{index}", "pa"))
        index += 1
    if index < 6:
        raise ModelError(f"bench pa printed {index} plateaus, too few for the amplifier fit")
    return BlockData(
        corner=corner_name, temperature=temperature, vdd=vdd,
        lna_s=complex_pairs(two_port(sweeps["lna_on"])),
        lna_noise={"fmin": [fit[0] for fit in fits], "rn": [fit[1] for fit in fits],
                   "yopt": [[fit[2].real, fit[2].imag] for fit in fits]},
        lna_current_ma=need(figures["lna_on"], "idd_ma", "lna_on"),
        lna_zoff=complex_pairs(sweeps["lna_off"][0]),
        lna_zoff_large=[need(lna_off, "zls_re", "lna_off"), need(lna_off, "zls_im", "lna_off")],
        lna_vin_pk=need(lna_off, "vin_pk", "lna_off"),
        lna_stress=block_figures.lna_stress(lna_off),
        pa_s=complex_pairs(two_port(sweeps["pa_on"])),
        pa_yoff=complex_pairs(sweeps["pa_off"][0]),
        pa_plateaus=plateaus,
        net_s=complex_pairs(net),
        values=values,
        coil_q=coil_q,
    )


def run_blocks(corner, folder, header_text=None, netlist_text=None, workers=1, coil_q=COIL_Q):
    """Every block bench at one corner, one ngspice run a folder. A coil Q
    other than 10 is handed to the coil model of every bench."""
    folder = Path(folder)
    decks = {name: spice.ROOT / "benches" / f"{name}.sp" for name in BLOCK_BENCHES}
    folders = {name: folder / name for name in BLOCK_BENCHES}
    params = {"coil_q": coil_q} if coil_q != COIL_Q else None
    with ThreadPoolExecutor(workers) as pool:
        futures = {name: pool.submit(spice.run_deck, decks[name], corner, folders[name], params=params,
                                     netlist_text=netlist_text, header_text=header_text)
                   for name in BLOCK_BENCHES}
        figures = {name: future.result() for name, future in futures.items()}
    return block_data(corner.name, corner.temp, corner.vdd, figures, folders, network_values(), coil_q)


# ----------------------------------------------------------------------------
# Lumped elements as noisy scikit-rf two-ports
# ----------------------------------------------------------------------------
def two_port(abcd, correlation):
    """A Network from its ABCD matrices and its chain correlation matrix,
    normalised to 4 k T0 per hertz as in palna.noise."""
    network = rf.Network(frequency=BAND, s=a2s(abcd, Z0), z0=Z0)
    network.noise = 4 * noise.BOLTZMANN * noise.T0 * correlation
    network.noise_freq = BAND
    return network


def series(z, kelvin):
    z = np.broadcast_to(np.asarray(z, dtype=complex), BAND.f.shape)
    return two_port(nw.series(z), noise.series_noise(z, kelvin))


def shunt(y, kelvin):
    y = np.broadcast_to(np.asarray(y, dtype=complex), BAND.f.shape)
    return two_port(nw.shunt(y), noise.shunt_noise(y, kelvin))


def omega():
    return 2 * np.pi * BAND.f


def z_coil(inductance, q):
    """Series R fixed at its 2.44 GHz value, as the coil model in models/."""
    return nw.z_coil(BAND.f, inductance, q)


def one_port(z):
    return rf.Network(frequency=BAND, z=np.asarray(z, dtype=complex).reshape(-1, 1, 1), z0=Z0)


def noise_factor(network, z_source=Z0):
    """F from the cascade's correlation matrix; unlike Network.nf it holds for
    a noiseless network too."""
    return noise.noise_factor(network.noise / (4 * noise.BOLTZMANN * noise.T0), z_source)


def cascade(*networks):
    total = networks[0]
    for network in networks[1:]:
        total = total ** network
    return total


# ----------------------------------------------------------------------------
# Blocks as Networks
# ----------------------------------------------------------------------------
def amplifier(s, fmin, rn, yopt):
    """A noisy two-port from its S-parameters and noise parameters."""
    network = rf.Network(frequency=BAND, s=np.broadcast_to(s, (BAND.npoints, 2, 2)), z0=Z0)
    network.noise = 4 * noise.BOLTZMANN * noise.T0 * noise.from_parameters(
        np.broadcast_to(fmin, BAND.f.shape), rn, np.broadcast_to(yopt, BAND.f.shape))
    network.noise_freq = BAND
    return network


def lna(blocks):
    """The LNA two-port, IN to RFOUT, with its noise parameters interpolated
    over the band from the three Lane fits."""
    fits = blocks.lna_noise
    yopt = np.array([complex(*pair) for pair in fits["yopt"]])
    fmin = np.interp(BAND.f, NOISE_FREQUENCIES, fits["fmin"])
    rn = np.interp(BAND.f, NOISE_FREQUENCIES, fits["rn"])
    yopt = np.interp(BAND.f, NOISE_FREQUENCIES, yopt.real) + 1j * np.interp(BAND.f, NOISE_FREQUENCIES, yopt.imag)
    return amplifier(blocks.array("lna_s", (2, 2)), fmin, rn, yopt)


def pa(blocks):
    return rf.Network(frequency=BAND, s=blocks.array("pa_s", (2, 2)), z0=Z0)


def off_pa(blocks):
    return one_port(1 / blocks.array("pa_yoff", ()))


def off_lna(blocks):
    return one_port(blocks.array("lna_zoff", ()))


@dataclass
class NetworkBranches:
    """The drawn network reduced to a pi at P, A and N.

    y_p, y_a and y_n go to ground, y_pa joins P and A (C_T), y_an joins A and
    N across L_R. GA and GN are closed by their plate resistances first. The
    P to N coupling, under 1 fF, is left out.
    """
    y_p: np.ndarray
    y_a: np.ndarray
    y_n: np.ndarray
    y_pa: np.ndarray
    y_an: np.ndarray


def network_branches(blocks):
    y = s2y(blocks.array("net_s", (5, 5)), Z0)
    y[:, 3, 3] += 1 / blocks.values["r_c_a"]
    y[:, 4, 4] += 1 / blocks.values["r_c_n"]
    kept, closed = [0, 1, 2], [3, 4]
    reduced = (y[:, kept][:, :, kept]
               - y[:, kept][:, :, closed] @ np.linalg.inv(y[:, closed][:, :, closed]) @ y[:, closed][:, :, kept])
    rows = reduced.sum(-1)
    return NetworkBranches(y_p=rows[:, 0], y_a=rows[:, 1], y_n=rows[:, 2],
                           y_pa=-reduced[:, 0, 1], y_an=-reduced[:, 1, 2])


# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------
def lna_branch(blocks, net):
    """A to the LNA input: L_R (bridged by y_an), N to ground, L_G, the route at IN."""
    t = blocks.kelvin
    values = blocks.values
    return cascade(series(1 / (1 / z_coil(values["l_r"], blocks.coil_q) + net.y_an), t),
                   shunt(net.y_n + 1j * omega() * ROUTE["n"], t),
                   series(z_coil(values["l_g"], blocks.coil_q), t),
                   shunt(1j * omega() * ROUTE["lna_in"], t))


def pa_branch(blocks, net):
    """The PA drain to A: r_c_t, the bottom plate at P and C_T."""
    t = blocks.kelvin
    return cascade(series(blocks.values["r_c_t"], t), shunt(net.y_p, t), series(1 / net.y_pa, t))


def drain_shunt(blocks, y_drain=0):
    """L_D to the AC-grounded supply, the route at P and whatever drain is given."""
    return 1 / z_coil(blocks.values["l_d"], blocks.coil_q) + 1j * omega() * ROUTE["p"] + y_drain


def y_seen(branch, termination):
    """Admittance into port 2 of a two-port whose port 1 ends in a one-port."""
    return connect(termination, 0, branch, 0).y[:, 0, 0]


def y_seen_forward(branch, termination):
    """Admittance into port 1 of a two-port whose port 2 ends in a one-port."""
    return connect(branch, 1, termination, 0).y[:, 0, 0]


def receive_path(blocks):
    """Antenna to RFOUT in receive, with the off PA hanging on A."""
    t = blocks.kelvin
    net = network_branches(blocks)
    y_tx_off = y_seen(pa_branch(blocks, net), one_port(1 / drain_shunt(blocks, 1 / off_pa(blocks).z[:, 0, 0])))
    return cascade(shunt(net.y_a + 1j * omega() * ROUTE["ant"] + y_tx_off, t),
                   lna_branch(blocks, net),
                   lna(blocks),
                   shunt(1j * omega() * ROUTE["rfout"], t))


def transmit_output(blocks):
    """PA drain to antenna in transmit, with the off LNA hanging on A."""
    t = blocks.kelvin
    net = network_branches(blocks)
    y_rx_off = y_seen_forward(lna_branch(blocks, net), off_lna(blocks))
    return cascade(pa_branch(blocks, net),
                   shunt(net.y_a + 1j * omega() * ROUTE["ant"] + y_rx_off, t))


def transmit_path(blocks):
    """RFIN to antenna in transmit."""
    return cascade(pa(blocks), shunt(drain_shunt(blocks), blocks.kelvin), transmit_output(blocks))


def efficiency(network, z_load=Z0):
    """Power into z_load over the power into port 1 (a passive network's loss)."""
    abcd = network.a
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    v1, i1 = a * z_load + b, c * z_load + d          # with V2 = z_load, I2 = 1
    return z_load / np.real(v1 * np.conj(i1))


def at_carrier(values):
    return values[int(np.argmin(np.abs(BAND.f - CARRIER)))]


# ----------------------------------------------------------------------------
# Figures of the model
# ----------------------------------------------------------------------------
def receive(blocks):
    path = receive_path(blocks)
    return {
        "nf_db": nw.db10(noise_factor(path)),
        "gain_db": nw.db10(np.abs(path.s[:, 1, 0]) ** 2),
        "s11_db": 20 * np.log10(np.abs(path.s[:, 0, 0])),
    }


def transmit(blocks):
    path = transmit_path(blocks)
    return {
        "gain_db": nw.db10(np.abs(path.s[:, 1, 0]) ** 2),
        "antenna_match_db": 20 * np.log10(np.abs(path.s[:, 1, 1])),
        "network_efficiency": efficiency(transmit_output(blocks)),
    }


def off_lna_stress(blocks, drive_dbm=STRESS_DRIVE_DBM):
    """Peak |Vgs| or |Vgd| of the off LNA with drive_dbm delivered to the antenna.

    The device voltages of the lna_off bench scale with the carrier at IN, so
    its large-signal input impedance closes the branch from A.
    """
    v_antenna = np.sqrt(2 * Z0 * 1e-3 * 10 ** (drive_dbm / 10))
    abcd = at_carrier(lna_branch(blocks, network_branches(blocks)).a)
    z_off = complex(*blocks.lna_zoff_large)
    v_in = v_antenna / abs(abcd[0, 0] + abcd[0, 1] / z_off)
    scale = v_in / blocks.lna_vin_pk
    return max(abs(mid) + swing * scale for mid, swing in blocks.lna_stress.values())


# ----------------------------------------------------------------------------
# Amplifier fitted to the PA bench
# ----------------------------------------------------------------------------
@dataclass
class Amplifier:
    """Output amplitude A = g V / (1 + (g V / a_sat)^(2p))^(1/(2p)) with the
    gain g rising as g0 (1 + e V^2) to fit class-AB expansion, and the supply
    current i0 + i1 A + i2 A^2. V is the available drive amplitude into 50
    ohm and A the amplitude of the output into the bench's load."""
    g0: float
    expansion: float
    a_sat: float
    p: float
    current: tuple
    input_fraction: float           # power delivered at RFIN over available

    def output(self, drive):
        g = self.g0 * (1 + self.expansion * drive ** 2)
        return g * drive / (1 + (g * drive / self.a_sat) ** (2 * self.p)) ** (1 / (2 * self.p))

    def supply_current(self, output):
        i0, i1, i2 = self.current
        return i0 + i1 * output + i2 * output ** 2


def amplitude(dbm, resistance):
    return np.sqrt(2 * resistance * 1e-3 * 10 ** (np.asarray(dbm) / 10))


def fit_amplifier(plateaus, load):
    from scipy.optimize import least_squares

    pin = np.asarray(plateaus["pin_dbm"])
    pout = np.asarray(plateaus["pout_dbm"])
    drive = amplitude(pin, Z0)
    output = amplitude(pout, load)
    g0 = output[0] / drive[0]

    def residual(x):
        model = Amplifier(g0, x[0], x[1], x[2], (0, 0, 0), 1)
        return nw.db10(np.maximum(model.output(drive), 1e-12) ** 2) - nw.db10(output ** 2)

    start = [0.0, float(np.max(output)) * 1.1, 2.0]
    fit = least_squares(residual, start, bounds=([-10.0, float(np.max(output)) * 0.5, 0.3],
                                                 [100.0, float(np.max(output)) * 5, 20.0]))
    if not fit.success or np.max(np.abs(fit.fun)) > 1.0:
        raise ModelError(f"the amplifier fit misses the pa bench by {np.max(np.abs(fit.fun)):.2f} dB")
    current = np.polyfit(output, np.asarray(plateaus["idd_ma"]) * 1e-3, 2)[::-1]
    delivered = np.asarray(plateaus["pdrive_mw"]) * 1e-3 / (1e-3 * 10 ** (pin / 10))
    return Amplifier(g0, float(fit.x[0]), float(fit.x[1]), float(fit.x[2]), tuple(float(c) for c in current),
                     float(np.median(delivered)))


def compression(blocks, drives_dbm=DRIVE_SWEEP_DBM):
    """Output power and PAE at the antenna against the available drive at RFIN.

    The fitted amplifier gives the power into the pa bench's drain load, which
    stands for the network at P; the network's loss from P to the antenna
    follows from the cascade.
    """
    values = blocks.values
    z_p = complex(values["z_p_re"], values["z_p_im"])
    amplifier = fit_amplifier(blocks.pa_plateaus, z_p.real)
    drive = amplitude(drives_dbm, Z0)
    output = amplifier.output(drive)
    p_load = output ** 2 / (2 * z_p.real)
    p_antenna = p_load * at_carrier(efficiency(transmit_output(blocks)))
    p_drive = amplifier.input_fraction * 1e-3 * 10 ** (np.asarray(drives_dbm) / 10)
    p_dc = blocks.vdd * (amplifier.supply_current(output) + REFERENCE_A)
    return {
        "drive_dbm": np.asarray(drives_dbm),
        "pout_dbm": measure.dbm(p_antenna),
        "pae_pct": 100 * (p_antenna - p_drive) / p_dc,
    }


def pae_at(curve, target_dbm=8.0):
    return float(np.interp(target_dbm, curve["pout_dbm"], curve["pae_pct"]))


# ----------------------------------------------------------------------------
# Worst case over corners
# ----------------------------------------------------------------------------
def worst(results, larger_is_worse=True):
    """(corner, value) of the worst result; ties keep the first corner name in
    sorted order, so the answer does not hang on the order of the results."""
    if not results:
        raise ModelError("no results to pick a worst case from")
    items = sorted(results.items())
    pick = max if larger_is_worse else min
    return pick(items, key=lambda item: item[1])


# ----------------------------------------------------------------------------
# Command bench of sign-off
# ----------------------------------------------------------------------------
def transistor_nf(folder):
    """Receive NF of the whole front end at the carrier, from the rx deck's .noise."""
    return benches.rx(Path(folder))["nf_db"]


def bench():
    """Block benches and the front end at signoff's corner, through its header
    and netlist; prints the model's NF, the transistors' and their difference."""
    try:
        corner_name = os.environ["SIGNOFF_CORNER"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set, so this must run as a signoff command bench") from None
    header_text, netlist_text = spice.signoff_inputs()
    corner = spice.Corner(corner_name, os.environ.get("SIGNOFF_PROCESS", ""),
                          float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    blocks = run_blocks(corner, folder / "blocks", header_text, netlist_text)
    blocks.save(folder / "blocks.json")
    blocks = BlockData.load(folder / "blocks.json")
    model_nf = float(at_carrier(receive(blocks)["nf_db"]))

    spice.run_deck(spice.ROOT / "benches" / "rx.sp", corner, folder / "rx",
                   netlist_text=netlist_text, header_text=header_text)
    transistors_nf = transistor_nf(folder / "rx")
    return {"nf_model_db": model_nf, "nf_transistors_db": transistors_nf,
            "nf_error_db": abs(model_nf - transistors_nf)}


# ----------------------------------------------------------------------------
# Sweeps of make model
# ----------------------------------------------------------------------------
GENERATED = "# Generated by `make model` (python -m palna.model sweeps); {what}"


def write_csv(path, what, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(GENERATED.format(what=what) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{item:.6g}" if isinstance(item, float) else item for item in row])


def tx_plateaus(folder):
    """The tx bench's plateaus: available drive, output and PAE at the antenna."""
    gain_db = benches.printed(folder / "run.log", "gain_ac_db")
    overdrive_db = benches.printed(folder / "run.log", "overdrive_db")
    columns = ["time", "v(ant)", "v(rfin)", "i(vrfin)", "pdc"]
    table = measure.read_table(folder / "tx_plateaus.data", columns)
    available = [benches.TX_TARGET_DBM - gain_db + overdrive_db + step for step in benches.TX_PLATEAUS_DB]
    return measure.plateau_rows(table, benches.tx_windows(), gain_db, available)


def gain_in_band(gain_db):
    inside = (BAND.f >= nw.BAND[0] - 1) & (BAND.f <= nw.BAND[1])
    return float(np.min(gain_db[inside]))


def band_rows(name, blocks, rx_folder):
    """Model and transistor points over the band, and the NF agreement."""
    rx, tx = receive(blocks), transmit(blocks)
    model_rows = [[name, frequency / 1e9, float(rx["nf_db"][index]), float(rx["gain_db"][index]),
                   float(rx["s11_db"][index]), float(tx["gain_db"][index]), float(tx["antenna_match_db"][index])]
                  for index, frequency in enumerate(BAND.f)]
    frequency, columns = read_sweep(rx_folder / "rx_band.data", ("gain_wide", "s11_wide"))
    _, density = read_sweep(rx_folder / "rx_noise.data", ("inoise_spectrum",))
    nf = [measure.noise_figure_db(value) for value in np.real(density["inoise_spectrum"])]
    transistor_rows = [[name, point / 1e9, float(nf[index]), float(np.real(columns["gain_wide"][index])),
                        float(np.real(columns["s11_wide"][index]))] for index, point in enumerate(frequency)]
    model_nf, transistors_nf = float(at_carrier(rx["nf_db"])), transistor_nf(rx_folder)
    return model_rows, transistor_rows, [name, model_nf, transistors_nf, abs(model_nf - transistors_nf)]


def compression_rows(name, blocks, tx_folder):
    curve = compression(blocks)
    rows = [[name, "model", float(drive), float(pout), float(pae)]
            for drive, pout, pae in zip(curve["drive_dbm"], curve["pout_dbm"], curve["pae_pct"])]
    rows += [[name, "tx bench", row["available_dbm"], row["pout_dbm"], row["pae_pct"]]
             for row in tx_plateaus(tx_folder)]
    return rows


def coil_q_rows(name, data):
    rows = []
    for q in Q_SWEEP:
        rx = receive(data[name, q])
        rows.append([name, q, float(at_carrier(rx["nf_db"])), gain_in_band(rx["gain_db"]),
                     pae_at(compression(data[name, q])), off_lna_stress(data[name, q])])
    return rows


PARTS = ("band", "compression", "coil_q")
PART_BENCHES = {"band": "rx", "compression": "tx"}


def sweeps(corner_names, run, out, workers, parts=PARTS):
    """Block data at every corner (and every coil Q for the coil_q part), the
    transistor benches that the parts compare with, each run in its own
    folder, then the model's tables."""
    run, out = Path(run), Path(out)
    benches_run = [PART_BENCHES[part] for part in parts if part in PART_BENCHES]
    qualities = Q_SWEEP if "coil_q" in parts else (COIL_Q,)
    with ThreadPoolExecutor(workers) as pool:
        bench_jobs = [pool.submit(spice.run_deck, spice.ROOT / "benches" / f"{bench}.sp",
                                  spice.CORNERS[name], run / name / bench)
                      for name in corner_names for bench in sorted(benches_run, reverse=True)]
        block_jobs = {(name, q): pool.submit(run_blocks, spice.CORNERS[name], run / name / f"q{q:g}", coil_q=q)
                      for name in corner_names for q in qualities}
        for (name, q), job in block_jobs.items():
            job.result().save(run / name / f"q{q:g}" / "blocks.json")
        for job in bench_jobs:
            job.result()
    data = {key: BlockData.load(run / key[0] / f"q{key[1]:g}" / "blocks.json") for key in block_jobs}

    agreement = []
    if "band" in parts:
        band, transistors = [], []
        for name in corner_names:
            model_rows, transistor_rows, agreement_row = band_rows(name, data[name, COIL_Q], run / name / "rx")
            band += model_rows
            transistors += transistor_rows
            agreement.append(agreement_row)
        write_csv(out / "band.csv", "model results over the band",
                  ["corner", "frequency_ghz", "rx_nf_db", "rx_gain_db", "rx_s11_db", "tx_gain_db",
                   "tx_antenna_match_db"], band)
        write_csv(out / "transistor_band.csv", "transistors (extracted layout), rx bench .ac and .noise",
                  ["corner", "frequency_ghz", "rx_nf_db", "rx_gain_db", "rx_s11_db"], transistors)
        write_csv(out / "agreement.csv", "model against transistors, receive NF at 2.44 GHz",
                  ["corner", "model_nf_db", "transistor_nf_db", "error_db"], agreement)
    if "compression" in parts:
        curves = [row for name in corner_names
                  for row in compression_rows(name, data[name, COIL_Q], run / name / "tx")]
        write_csv(out / "compression.csv", "model (fitted amplifier and network loss) and tx bench plateaus",
                  ["corner", "source", "drive_dbm", "pout_dbm", "pae_pct"], curves)
    if "coil_q" in parts:
        quality = [row for name in corner_names for row in coil_q_rows(name, data)]
        write_csv(out / "coil_q.csv", "model results against coil Q",
                  ["corner", "q", "rx_nf_db", "rx_gain_db", "tx_pae_pct", "stress_v"], quality)
    return agreement


def main(argv=None):
    parser = argparse.ArgumentParser(description="scikit-rf model of the PALNA front end")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="signoff's command bench at its corner")
    sweep = commands.add_parser("sweeps", help="band, compression and coil-Q sweeps at the corners")
    sweep.add_argument("--corners", default=",".join(spice.CORNERS))
    sweep.add_argument("--run", default="build/model/runs")
    sweep.add_argument("--out", default="build/model")
    sweep.add_argument("--workers", type=int, default=None)
    sweep.add_argument("--parts", default=",".join(PARTS), help="any of " + ", ".join(PARTS))
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            for name, value in bench().items():
                print(f"{name} = {value:.6g}")
        else:
            names, parts = args.corners.split(","), args.parts.split(",")
            unknown = [part for part in parts if part not in PARTS]
            if unknown:
                raise ModelError(f"unknown part {', '.join(unknown)}; the parts are {', '.join(PARTS)}")
            agreement = sweeps(names, args.run, args.out, args.workers or spice.cores(), parts)
            for corner, model_nf, transistors_nf, error in agreement:
                print(f"{corner}: model NF {model_nf:.3f} dB, transistors {transistors_nf:.3f} dB, "
                      f"error {error:.3f} dB")
            if agreement:
                corner, error = worst({row[0]: row[3] for row in agreement})
                print(f"largest NF error {error:.3f} dB at {corner}")
    except (ModelError, block_figures.BlockDataError, noise.NoiseFitError, spice.SimulationError,
            measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
