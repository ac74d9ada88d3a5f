"""CTLE model tests"""

import numpy as np
import pytest

from rowlock.ctle import Ctle, check_response, peaking_db, pole_frequency, zero_frequency

FREQ = np.logspace(7, 11, 161)


def known():
    return Ctle(0.8, [1e9], [2.5e9, 15e9])


# Fit recovery
def test_fit_recovers_known_function():
    print("fitting a 1-zero 2-pole function")
    model = Ctle.fit(FREQ, known().response(FREQ), zeros=1, poles=2)
    assert model.gain == pytest.approx(0.8, rel=0.01)
    assert model.zeros[0] == pytest.approx(1e9, rel=0.01)
    assert model.poles[0] == pytest.approx(2.5e9, rel=0.01)
    assert model.poles[1] == pytest.approx(15e9, rel=0.01)
    assert model.fit_max < 0.01


def test_fit_catches_doubled_pole():
    print("fitting a response whose first pole is doubled")
    wrong = Ctle(0.8, [1e9], [5e9, 15e9]).response(FREQ)
    model = Ctle.fit(FREQ, wrong, zeros=1, poles=2)
    assert model.poles[0] == pytest.approx(5e9, rel=0.01)
    assert abs(model.poles[0] - 2.5e9) > 1e9


def test_fit_follows_phase_sign():
    print("fitting a right-half-plane zero of the same magnitude")
    rhp = Ctle(0.8, [-1e9], [2.5e9, 15e9])
    lhp = known()
    assert np.allclose(np.abs(rhp.response(FREQ)), np.abs(lhp.response(FREQ)))
    model = Ctle.fit(FREQ, rhp.response(FREQ), zeros=1, poles=2)
    assert model.zeros[0] == pytest.approx(-1e9, rel=0.01)
    conjugate = Ctle.fit(FREQ, np.conj(lhp.response(FREQ)), zeros=1, poles=2)
    assert conjugate.fit_max > 0.1


def test_response_phase_lags_above_poles():
    phase = np.angle(Ctle(1.0, [], [1e9]).response(np.array([1e9])))[0]
    assert phase == pytest.approx(-np.pi / 4)


# Garbled data
@pytest.mark.parametrize("freq, h", [
    (FREQ, np.where(FREQ > 1e9, np.nan, 1.0)),
    (np.array([]), np.array([])),
    (FREQ, np.ones(len(FREQ) - 1)),
    (FREQ[::-1], np.ones(len(FREQ))),
])
def test_fit_rejects_garbled_data(freq, h):
    print("checking that garbled data fails")
    with pytest.raises(ValueError):
        Ctle.fit(freq, h)


def test_fit_rejects_too_few_points():
    with pytest.raises(ValueError):
        Ctle.fit(FREQ[:5], known().response(FREQ[:5]), zeros=1, poles=3)


# Peaking and zero measures
def test_peaking_known_answer():
    print("measuring peaking of a pure zero-pole pair")
    model = Ctle(1.0, [1e9], [2e9])
    h = model.response(FREQ)
    expected = 20 * np.log10(abs(model.response(np.array([4e9]))[0]) / abs(h[0]))
    assert peaking_db(FREQ, h) == pytest.approx(expected, abs=0.02)
    assert 20 * np.log10(2 * np.sqrt(17) / np.sqrt(20)) == pytest.approx(expected, abs=0.01)


def test_peaking_sign_follows_loss():
    loss = Ctle(1.0, [], [1e9]).response(FREQ)
    assert peaking_db(FREQ, loss) < -10


def test_zero_frequency_known_answer():
    print("measuring the 3 dB rise of a lone zero")
    h = Ctle(1.0, [1e9], []).response(FREQ)
    assert zero_frequency(FREQ, h) == pytest.approx(1e9 * np.sqrt(10 ** 0.3 - 1), rel=0.01)


def test_pole_frequency_known_answer():
    print("measuring the 3 dB fall of a lone pole")
    h = Ctle(1.0, [], [2e9]).response(FREQ)
    assert pole_frequency(FREQ, h) == pytest.approx(2e9 * np.sqrt(10 ** 0.3 - 1), rel=0.01)
    assert zero_frequency(FREQ, h) is None


def test_pole_frequency_beyond_peak():
    h = Ctle(1.0, [1e9], [3e9, 20e9]).response(FREQ)
    found = pole_frequency(FREQ, h)
    assert found > 20e9
    assert abs(Ctle(1.0, [1e9], [3e9, 20e9]).response(np.array([found]))[0]) == pytest.approx(10 ** (-3 / 20), rel=0.01)


def test_check_response_rejects_zero_gain():
    with pytest.raises(ValueError):
        check_response(FREQ, np.zeros(len(FREQ)))
