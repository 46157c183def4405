# ----------------------------------------------------------------------------
# test_model.py : scikit-rf cascade, noise, fits and block data
# ----------------------------------------------------------------------------
import json

import numpy as np
import pytest
from skrf.network import y2s

from palna import model, noise
from palna import network as nw

T0 = noise.T0
OMEGA = 2 * np.pi * model.BAND.f


def db(value):
    return 10 * np.log10(value)


# ----------------------------------------------------------------------------
# Cascade against closed forms
# ----------------------------------------------------------------------------
def test_lossless_pi_inverter_is_a_matched_quarter_wave():
    # shunt C, series L, shunt C with 50 ohm reactances at the carrier
    reactance = 50.0
    inductance = reactance / (2 * np.pi * model.CARRIER)
    capacitance = 1 / (reactance * 2 * np.pi * model.CARRIER)
    pi = model.cascade(model.shunt(1j * OMEGA * capacitance, T0),
                       model.series(1j * OMEGA * inductance, T0),
                       model.shunt(1j * OMEGA * capacitance, T0))
    centre = model.at_carrier(pi.s)
    assert abs(centre[0, 0]) < 1e-9
    assert np.angle(centre[1, 0], deg=True) == pytest.approx(-90.0)
    assert np.allclose(np.abs(pi.s[:, 0, 0]) ** 2 + np.abs(pi.s[:, 1, 0]) ** 2, 1.0)
    assert np.allclose(model.noise_factor(pi), 1.0)


def test_series_element_matches_its_closed_form():
    z = 20 + 30j
    s21 = model.series(np.full(model.BAND.npoints, z), T0).s[:, 1, 0]
    assert np.allclose(s21, 2 * 50 / (2 * 50 + z))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def matched_stage(gain_db, nf_db):
    s = np.array([[0, 0], [10 ** (gain_db / 20), 0]], dtype=complex)
    return model.amplifier(s, 10 ** (nf_db / 10), 20.0, 1 / 50.0)


def test_friis_for_two_matched_stages():
    first, second = matched_stage(15.0, 2.0), matched_stage(10.0, 6.0)
    f1, f2, g1 = 10 ** 0.2, 10 ** 0.6, 10 ** 1.5
    total = model.cascade(first, second)
    assert np.allclose(model.noise_factor(total), f1 + (f2 - 1) / g1)
    assert np.allclose(np.abs(total.s[:, 1, 0]) ** 2, 10 ** 2.5)


def test_friis_order_matters():
    forward = model.cascade(matched_stage(15.0, 2.0), matched_stage(10.0, 6.0))
    backward = model.cascade(matched_stage(10.0, 6.0), matched_stage(15.0, 2.0))
    assert model.noise_factor(backward)[0] > model.noise_factor(forward)[0] + 1.0


def pad(kelvin):
    # matched 6 dB resistive pi pad in 50 ohm
    shunt_r, series_r = 150.48, 37.35
    return model.cascade(model.shunt(np.full(model.BAND.npoints, 1 / shunt_r), kelvin),
                         model.series(np.full(model.BAND.npoints, series_r), kelvin),
                         model.shunt(np.full(model.BAND.npoints, 1 / shunt_r), kelvin))


def test_matched_attenuator_has_the_noise_figure_of_its_loss():
    attenuator = pad(T0)
    loss_db = -db(np.abs(attenuator.s[:, 1, 0]) ** 2)
    assert loss_db[0] == pytest.approx(6.0, abs=0.01)
    assert np.allclose(db(model.noise_factor(attenuator)), loss_db)
    assert np.allclose(model.efficiency(attenuator), 1 / 10 ** (loss_db / 10))


def test_hot_attenuator_adds_noise_in_proportion_to_its_temperature():
    loss = 1 / np.abs(pad(T0).s[:, 1, 0]) ** 2
    assert np.allclose(model.noise_factor(pad(2 * T0)), 1 + 2 * (loss - 1))


# ----------------------------------------------------------------------------
# Drawn network reduced to a pi
# ----------------------------------------------------------------------------
def five_port(c_t, c_a, c_n, c_p, c_an):
    """Y of palna_net's pins P, A, N, GA, GN from known capacitors."""
    y = np.zeros((model.BAND.npoints, 5, 5), dtype=complex)

    def join(i, j, admittance):
        y[:, i, i] += admittance
        y[:, j, j] += admittance
        y[:, i, j] -= admittance
        y[:, j, i] -= admittance

    join(0, 1, 1j * OMEGA * c_t)
    join(1, 3, 1j * OMEGA * c_a)
    join(2, 4, 1j * OMEGA * c_n)
    join(1, 2, 1j * OMEGA * c_an)
    y[:, 0, 0] += 1j * OMEGA * c_p
    return y2s(y, 50.0)


def test_network_reduction_returns_the_known_capacitors(tmp_path):
    blocks = synthetic_blocks()
    blocks.net_s = model.complex_pairs(five_port(10e-12, 20e-15, 0.7e-12, 0.1e-12, 0.5e-15))
    blocks.values.update(r_c_a=1e-6, r_c_n=1e-6)
    branches = model.network_branches(blocks)
    assert np.allclose(branches.y_pa / (1j * OMEGA), 10e-12, rtol=1e-6)
    assert np.allclose(branches.y_an / (1j * OMEGA), 0.5e-15, rtol=1e-3)
    assert np.allclose(branches.y_p / (1j * OMEGA), 0.1e-12, rtol=1e-6)
    assert np.allclose(np.imag(branches.y_a) / OMEGA, 20e-15, rtol=1e-3)
    assert np.allclose(np.imag(branches.y_n) / OMEGA, 0.7e-12, rtol=1e-3)


# ----------------------------------------------------------------------------
# Amplifier fit
# ----------------------------------------------------------------------------
def test_amplifier_fit_recovers_a_known_compression_curve():
    known = model.Amplifier(g0=8.0, expansion=0.0, a_sat=3.0, p=2.0, current=(5e-3, 4e-3, 1e-3),
                            input_fraction=0.9)
    pin = np.array([-22, -14, -10] + list(range(-8, 5)), dtype=float)
    drive = model.amplitude(pin, 50.0)
    output = known.output(drive)
    load = 40.0
    plateaus = {"pin_dbm": pin.tolist(),
                "pout_dbm": (10 * np.log10(output ** 2 / (2 * load) / 1e-3)).tolist(),
                "idd_ma": (1e3 * known.supply_current(output)).tolist(),
                "pdrive_mw": (0.9 * 10 ** (pin / 10)).tolist()}
    fitted = model.fit_amplifier(plateaus, load)
    check = model.amplitude(np.array([-5.0, 0.0, 3.0]), 50.0)
    assert np.allclose(fitted.output(check), known.output(check), rtol=0.02)
    assert np.allclose(fitted.current, known.current, rtol=1e-6, atol=1e-9)
    assert fitted.input_fraction == pytest.approx(0.9)


# ----------------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("larger, expected", [(True, ("ss_hot", 5.2)), (False, ("ff_cold", 3.1))])
def test_worst_corner_is_the_same_in_either_order(larger, expected):
    results = {"tt": 4.2, "ss_hot": 5.2, "ff_cold": 3.1}
    assert model.worst(results, larger) == expected
    assert model.worst(dict(reversed(list(results.items()))), larger) == expected


def test_worst_tie_keeps_the_first_name_in_either_order():
    assert model.worst({"tt": 1.0, "ss_hot": 1.0}) == ("ss_hot", 1.0)
    assert model.worst({"ss_hot": 1.0, "tt": 1.0}) == ("ss_hot", 1.0)


def test_worst_of_nothing_fails():
    with pytest.raises(model.ModelError):
        model.worst({})


# ----------------------------------------------------------------------------
# Block data files
# ----------------------------------------------------------------------------
def synthetic_blocks():
    points = model.BAND.npoints
    through = np.broadcast_to(np.array([[0.1, 0.01], [5.0, 0.2]], dtype=complex), (points, 2, 2))
    return model.BlockData(
        corner="tt", temperature=27.0, vdd=1.8,
        lna_s=model.complex_pairs(through),
        lna_noise={"fmin": [1.4, 1.4, 1.4], "rn": [30.0, 30.0, 30.0], "yopt": [[0.005, -0.01]] * 3},
        lna_current_ma=2.4, lna_zoff=model.complex_pairs(np.full(points, 8 - 200j)),
        lna_zoff_large=[8.0, -200.0], lna_vin_pk=0.5,
        lna_stress={"vgs1": [0.0, 0.5]},
        pa_s=model.complex_pairs(through), pa_yoff=model.complex_pairs(np.full(points, 5e-4 + 2e-2j)),
        pa_plateaus={"pin_dbm": [], "pout_dbm": [], "idd_ma": [], "pdrive_mw": []},
        net_s=model.complex_pairs(five_port(10e-12, 20e-15, 0.7e-12, 0.1e-12, 0.5e-15)),
        values={"l_r": 6e-9, "l_d": 5e-9, "l_g": 12e-9, "r_c_t": 0.3, "r_c_a": 0.45, "r_c_n": 0.375,
                "z_p_re": 37.0, "z_p_im": 7.0},
        coil_q=10.0,
    )


def test_block_data_round_trip(tmp_path):
    path = tmp_path / "blocks.json"
    synthetic_blocks().save(path)
    loaded = model.BlockData.load(path)
    assert loaded.values["l_g"] == 12e-9
    assert np.allclose(loaded.array("net_s", (5, 5)), synthetic_blocks().array("net_s", (5, 5)))


def test_missing_block_data_fails(tmp_path):
    with pytest.raises(model.ModelError, match="blocks.json"):
        model.BlockData.load(tmp_path / "blocks.json")


def test_garbled_block_data_fails(tmp_path):
    path = tmp_path / "blocks.json"
    synthetic_blocks().save(path)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(model.ModelError, match="not JSON"):
        model.BlockData.load(path)


def drop_pa_yoff(data):
    del data["pa_yoff"]


def shorten_lna_s(data):
    data["lna_s"] = data["lna_s"][:-1]


@pytest.mark.parametrize("edit, message", [(drop_pa_yoff, "lacks pa_yoff"), (shorten_lna_s, "lna_s has shape")])
def test_block_data_with_a_field_missing_or_misshapen_fails(tmp_path, edit, message):
    path = tmp_path / "blocks.json"
    synthetic_blocks().save(path)
    data = json.loads(path.read_text())
    edit(data)
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match=message):
        model.BlockData.load(path)


def test_sweep_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no data file"):
        model.read_sweep(tmp_path / "lna_s.data", ["s_1_1"])
    path = tmp_path / "lna_s.data"
    path.write_text(" frequency s_1_1 s_1_1\n 2.3e9 0.1 -0.2\n 2.31e9 0.1 nonsense\n")
    with pytest.raises(model.ModelError, match="unparsed"):
        model.read_sweep(path, ["s_1_1"])
    path.write_text(" frequency s_1_1 s_1_1\n 2.3e9 0.1 -0.2\n")
    with pytest.raises(model.ModelError, match="no column s_2_1"):
        model.read_sweep(path, ["s_2_1"])


def test_sweep_file_reads_complex_pairs(tmp_path):
    path = tmp_path / "pa_yoff.data"
    path.write_text(" frequency yoff yoff\n 2.3e9 1e-3 2e-2\n 2.31e9 2e-3 3e-2\n")
    frequency, columns = model.read_sweep(path, ["yoff"])
    assert frequency.tolist() == [2.3e9, 2.31e9]
    assert columns["yoff"].tolist() == [1e-3 + 2e-2j, 2e-3 + 3e-2j]


def test_network_values_read_from_the_model_file(tmp_path):
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "palna_network.spice").write_text(
        ".param l_r  = 6.1153n\n.param l_d  = 4.8921n\n.param l_g  = 11.8239n\n.param r_c_t = 0.3075\n"
        ".param r_c_a = 0.4500\n.param r_c_n = 0.3750\n.param z_p_re= 37.4488\n.param z_p_im= 6.9824\n")
    values = model.network_values(tmp_path)
    assert values["l_g"] == pytest.approx(11.8239e-9)
    assert values["z_p_im"] == pytest.approx(6.9824)
    (tmp_path / "models" / "palna_network.spice").write_text(".param l_r = 6.1n\n")
    with pytest.raises(model.ModelError, match="lacks"):
        model.network_values(tmp_path)


def test_coil_resistance_follows_q():
    z = model.z_coil(10e-9, 10.0)
    assert model.at_carrier(z).real == pytest.approx(2 * np.pi * model.CARRIER * 10e-9 / 10)
    assert model.at_carrier(model.z_coil(10e-9, 20.0)).real == pytest.approx(model.at_carrier(z).real / 2)
    assert nw.coil_resistance(10e-9) == pytest.approx(model.at_carrier(z).real)
