# ----------------------------------------------------------------------------
# test_optimiser.py : network algebra, losses and worst case
# ----------------------------------------------------------------------------
import numpy as np
import pytest
import skrf

from palna import network as nw
from palna import optimiser
from palna.blocks import Blocks

F0 = nw.F0
OMEGA = 2 * np.pi * F0


def lossless_l_match(r_low, r_high):
    """Series L from the low side, shunt C across the high side."""
    q = np.sqrt(r_high / r_low - 1)
    inductance = q * r_low / OMEGA
    capacitance = q / (r_high * OMEGA)
    return inductance, capacitance


def l_match_abcd(inductance, capacitance, coil_ohm=0.0):
    return nw.cascade(nw.series(coil_ohm + 1j * OMEGA * inductance), nw.shunt(1j * OMEGA * capacitance))


# ----------------------------------------------------------------------------
# L-matches
# ----------------------------------------------------------------------------
def test_lossless_l_match_has_no_mismatch_loss():
    inductance, capacitance = lossless_l_match(50.0, 250.0)
    gain = nw.transducer_gain(l_match_abcd(inductance, capacitance), 50.0, 250.0)
    assert gain == pytest.approx(1.0, abs=1e-12)
    assert nw.mismatch_loss_db(nw.input_impedance(l_match_abcd(inductance, capacitance), 250.0), 50.0) \
        == pytest.approx(0.0, abs=1e-9)


def test_lossless_l_match_detuned_is_not_lossless():
    inductance, capacitance = lossless_l_match(50.0, 250.0)
    gain = nw.transducer_gain(l_match_abcd(2 * inductance, capacitance), 50.0, 250.0)
    assert gain < 0.9


def test_lossy_l_match_matches_closed_form():
    # the coil's R adds to the real part that the shunt C leaves, so
    # G = 4 Rs Rp / (Rs + Rp + r)^2 with Rp = Rs at the lossless match
    r_source, r_load = 50.0, 250.0
    inductance, capacitance = lossless_l_match(r_source, r_load)
    r_coil = nw.coil_resistance(inductance)
    gain = nw.transducer_gain(l_match_abcd(inductance, capacitance, r_coil), r_source, r_load)
    expected = 4 * r_source * r_source / (2 * r_source + r_coil) ** 2
    assert gain == pytest.approx(expected, rel=1e-12)
    assert 10 * np.log10(gain) == pytest.approx(-0.8279, abs=2e-3)


def test_doubling_coil_loss_moves_gain_by_computed_amount():
    # a bare Q = 10 coil between two 50 ohm ports
    inductance = 5e-9
    reactance = OMEGA * inductance
    r_once = nw.coil_resistance(inductance)
    r_twice = nw.coil_resistance(inductance, q=nw.COIL_Q / 2)
    assert r_twice == pytest.approx(2 * r_once)
    gain = [nw.transducer_gain(nw.series(r + 1j * reactance), 50.0, 50.0) for r in (r_once, r_twice)]
    expected = [1e4 / ((100 + r) ** 2 + reactance ** 2) for r in (r_once, r_twice)]
    moved = 10 * np.log10(gain[1] / gain[0])
    assert moved == pytest.approx(10 * np.log10(expected[1] / expected[0]), abs=1e-9)
    assert moved == pytest.approx(-0.4055, abs=2e-3)


# ----------------------------------------------------------------------------
# Cascade against scikit-rf
# ----------------------------------------------------------------------------
def test_abcd_cascade_agrees_with_scikit_rf():
    frequency = skrf.Frequency(2.40, 2.4835, 3, unit="GHz")
    f = frequency.f
    parts = [
        nw.shunt(1 / nw.z_mim(f, 1.2e-12)),
        nw.series(nw.z_coil(f, 7.3e-9)),
        nw.shunt(1 / nw.z_mim(f, 0.6e-12)),
        nw.series(nw.z_coil(f, 11e-9)),
    ]
    ours = nw.s_from_abcd(nw.cascade(*parts))
    networks = [skrf.Network(frequency=frequency, s=nw.s_from_abcd(part), z0=50) for part in parts]
    theirs = networks[0] ** networks[1] ** networks[2] ** networks[3]
    assert np.allclose(ours, theirs.s, atol=1e-12)
    assert np.allclose(nw.abcd_from_s(theirs.s), theirs.a, atol=1e-9)


def test_cascade_order_matters():
    f = np.array([F0])
    first = nw.series(nw.z_coil(f, 7e-9))
    second = nw.shunt(1 / nw.z_mim(f, 1e-12))
    assert not np.allclose(nw.cascade(first, second), nw.cascade(second, first))


# ----------------------------------------------------------------------------
# Worst case of the two modes
# ----------------------------------------------------------------------------
def test_worst_case_is_the_same_in_either_order():
    forward = {"receive": 0.8, "transmit": 1.3}
    backward = {"transmit": 1.3, "receive": 0.8}
    assert optimiser.worst(forward) == optimiser.worst(backward) == ("transmit", 1.3)
    forward = {"receive": 1.7, "transmit": -0.2}
    backward = {"transmit": -0.2, "receive": 1.7}
    assert optimiser.worst(forward) == optimiser.worst(backward) == ("receive", 1.7)


def test_worst_case_of_nothing_fails():
    with pytest.raises(ValueError):
        optimiser.worst({})


def test_kq_bound_of_a_lossless_network_is_one():
    abcd = nw.cascade(nw.series(np.array([1j * OMEGA * 5e-9 + 1e-9])),
                      nw.shunt(np.array([1j * OMEGA * 1e-12 + 1e-12])))
    assert optimiser.kq_efficiency(abcd)[0] == pytest.approx(1.0, abs=1e-3)


def test_mim_resistance_falls_with_value():
    assert nw.mim_resistance(2e-12) < nw.mim_resistance(0.2e-12)
    side, units = nw.mim_layout(1.3e-12)
    assert units == 3
    assert units * (side + nw.MIM_EDGE_UM) ** 2 * nw.MIM_DENSITY == pytest.approx(1.3e-12, rel=1e-3)


# ----------------------------------------------------------------------------
# Worst case over corners
# ----------------------------------------------------------------------------
def corner_blocks(name, fmin, cascode_dc=-1.6):
    """Round-number block data: a nearly unilateral LNA, a lossy off PA and an off LNA."""
    s = [[[0.3, -0.2], [0.01, 0.0]], [[4.0, 1.0], [0.2, -0.1]]]
    return Blocks(corner=name, temperature=27.0, vdd=1.8, lna_s=[s, s, s], lna_fmin=fmin, lna_rn=20.0,
                  lna_yopt=[0.004, -0.006], lna_current_ma=2.4, lna_zoff=[5.0, 20.0],
                  lna_zoff_large=[6.0, 22.0], lna_vin_pk=0.4,
                  lna_stress={"vgs1": [0.0, 0.5], "vgd2": [cascode_dc, 0.1]},
                  pa_s=[s, s, s], pa_cd=1.1e-12, pa_gd=2e-3, pa_coff=0.95e-12, pa_goff=0.5e-3,
                  pa_knee=0.4, pa_current_ma=5.0)


VECTOR = [5e-12, 4.5e-9, 0.2e-12, 6.4e-9, 0.65e-12, 13.4e-9]


def test_corner_objective_is_the_same_in_either_order():
    quiet, noisy = corner_blocks("ss_hot", 1.3), corner_blocks("ff_hot", 2.6, cascode_dc=-1.9)
    forward = optimiser.objective(VECTOR, [quiet, noisy], optimiser.INVERTER)
    backward = optimiser.objective(VECTOR, [noisy, quiet], optimiser.INVERTER)
    assert forward == backward
    alone = [optimiser.objective(VECTOR, [blocks], optimiser.INVERTER) for blocks in (quiet, noisy)]
    assert forward == pytest.approx(max(alone))
    assert alone[0] != alone[1]


def test_active_bounds_are_named():
    values = optimiser.values_of(optimiser.INVERTER, [10e-12, 4.5e-9, 0.02e-12, 6.4e-9, 0.65e-12, 13.4e-9])
    assert optimiser.active_bounds(optimiser.INVERTER, values) == [("c_t", "upper"), ("c_a", "lower")]
