# ----------------------------------------------------------------------------
# test_noise.py : correlation matrices, Lane fit and NF from .noise
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from palna import measure, noise
from palna import network as nw

T0 = noise.T0


def test_noise_parameters_round_trip():
    c = noise.from_parameters(1.5, 40.0, 0.004 - 0.006j)
    fmin, rn, yopt = noise.to_parameters(c)
    assert (fmin, rn) == pytest.approx((1.5, 40.0))
    assert yopt == pytest.approx(0.004 - 0.006j)


def test_noise_factor_is_fmin_at_yopt_and_higher_elsewhere():
    c = noise.from_parameters(1.5, 40.0, 0.004 - 0.006j)
    assert noise.noise_factor(c, 1 / (0.004 - 0.006j)) == pytest.approx(1.5)
    assert noise.noise_factor(c, 50.0) > 1.6


def test_lossy_attenuator_at_t0_has_noise_factor_of_its_loss():
    # a matched pad: F equals 1/G at T0
    f = np.array([nw.F0])
    abcd = nw.cascade(nw.shunt(np.array([1 / 150.0])), nw.series(np.array([37.5])), nw.shunt(np.array([1 / 150.0])))
    from palna.optimiser import chain
    elements = [(nw.shunt(np.array([1 / 150.0])), noise.shunt_noise(np.array([1 / 150.0]), T0)),
                (nw.series(np.array([37.5])), noise.series_noise(np.array([37.5]), T0)),
                (nw.shunt(np.array([1 / 150.0])), noise.shunt_noise(np.array([1 / 150.0]), T0))]
    total, correlation = chain(elements)
    assert np.allclose(total, abcd)
    gain = nw.transducer_gain(total, 50.0, 50.0)[0]
    assert noise.noise_factor(correlation[0], 50.0) == pytest.approx(1 / gain, rel=1e-9)
    assert f.size == 1


def test_lane_fit_recovers_known_parameters():
    truth = (1.4, 35.0, 0.003 - 0.0045j)
    c = noise.from_parameters(*truth)
    sources = np.array([250, 120 + 200j, 300 + 400j, 80 + 150j, 200 + 300j, 400 + 100j])
    factors = noise.noise_factor(c, sources)
    fmin, rn, yopt = noise.lane_fit(sources, factors)
    assert (fmin, rn) == pytest.approx(truth[:2], rel=1e-6)
    assert yopt == pytest.approx(truth[2], rel=1e-6)


def test_lane_fit_rejects_too_few_or_garbled_points():
    with pytest.raises(noise.NoiseFitError):
        noise.lane_fit([50, 100, 150], [1.2, 1.3, 1.4])
    with pytest.raises(noise.NoiseFitError):
        noise.lane_fit([50, 100, 150, -20], [1.2, 1.3, 1.4, 1.5])
    with pytest.raises(noise.NoiseFitError):
        noise.lane_fit([50, 100, 150, 200], [1.2, 0.3, 1.4, 1.5])


# ----------------------------------------------------------------------------
# NF from ngspice's input-referred density
# ----------------------------------------------------------------------------
def test_noise_figure_of_known_density():
    # a density equal to the 50 ohm source's own at T0 doubles the noise: 3.01 dB
    density = np.sqrt(4 * noise.BOLTZMANN * T0 * 50.0)
    assert measure.noise_figure_db(density) == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert measure.noise_figure_db(np.sqrt(2) * density) == pytest.approx(10 * np.log10(3), abs=1e-9)


def test_noise_figure_refers_to_290_kelvin_not_the_circuit():
    # a source at 358 K would read 0.7 dB low at 5.5 dB; the reference stays T0
    density = np.sqrt(4 * noise.BOLTZMANN * T0 * 50.0 * 2.55)
    assert measure.noise_figure_db(density) == pytest.approx(10 * np.log10(3.55), abs=1e-9)


def test_noise_figure_of_garbled_density_fails():
    for bad in (0.0, -1e-9, float("nan")):
        with pytest.raises(ValueError):
            measure.noise_figure_db(bad)
