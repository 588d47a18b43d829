import numpy as np
import pytest

from measure import MeasureError
from measure.chain_model import (BOLTZMANN, conditioner, fit_second_order, ota_noise, output_noise, second_order,
                                 unity_crossing)

TYPICAL = {"r1": 900.0, "r2": 5.6e3, "c1": 27.6e-12, "c2": 6.9e-12, "c_p": 0.0, "c_x": 0.0,
           "gain_f": 1.0, "f_f": 1e13, "q_f": 0.5, "tau_zf": 0.0,
           "gain_out": 2.0, "en2": 1.6e-17, "irep2": 3e-22}


def test_fit_recovers_section():
    frequency = np.logspace(5, 8, 121)
    for f0, q in ((150e6, 0.9), (60e6, 0.6)):
        response = second_order(frequency, 2.03, f0, q, 0.4e-9)
        gain, f_fit, q_fit, tau_zero, error_db = fit_second_order(frequency, response)
        assert gain == pytest.approx(2.03, rel=1e-6)
        assert f_fit == pytest.approx(f0, rel=1e-4)
        assert q_fit == pytest.approx(q, rel=1e-4)
        assert tau_zero == pytest.approx(0.4e-9, rel=1e-3)
        assert error_db < 1e-6


def test_fit_error_judged_in_band():
    frequency = np.logspace(5, 8, 121)
    response = second_order(frequency, 2.0, 80e6, 0.5, 4e-9)
    response[frequency > 70e6] *= 1.2
    whole = fit_second_order(frequency, response)[4]
    in_band = fit_second_order(frequency, response, judged_to=60e6)[4]
    assert in_band < whole
    with pytest.raises(MeasureError):
        fit_second_order(frequency, response, judged_to=1e3)


def test_fit_keeps_sign():
    frequency = np.logspace(5, 8, 61)
    gain, *_ = fit_second_order(frequency, second_order(frequency, -2.0, 90e6, 0.7, 0.0))
    assert gain == pytest.approx(-2.0, rel=1e-6)


def test_fit_refuses_garbled_input():
    frequency = np.logspace(5, 8, 61)
    response = second_order(frequency, 2.0, 90e6, 0.7, 0.0)
    with pytest.raises(MeasureError):
        fit_second_order(frequency[:5], response[:5])
    broken = response.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        fit_second_order(frequency, broken)
    with pytest.raises(MeasureError):
        fit_second_order(frequency[::-1], response)
    with pytest.raises(MeasureError):
        fit_second_order(frequency, 1 / second_order(frequency, 1.0, 90e6, 0.7, 0.0))


def test_unity_crossing_of_integrator():
    frequency = np.logspace(6, 9.5, 141)
    for unity in (300e6, 150e6):
        loop = unity / (1j * frequency)
        assert unity_crossing(frequency, loop) == pytest.approx(unity, rel=1e-3)
    with pytest.raises(MeasureError):
        unity_crossing(frequency, 0.5 / (1j * frequency))
    with pytest.raises(MeasureError):
        unity_crossing(frequency[:-1], 300e6 / (1j * frequency))


def test_ideal_conditioner_is_the_biquad():
    frequency = np.logspace(5, 8, 31)
    s = 2j * np.pi * frequency
    p = TYPICAL
    expected = p["gain_out"] / (1 + s * p["r1"] * (p["c1"] + p["c2"]) + s ** 2 * p["r1"] * p["r2"] * p["c1"] * p["c2"])
    output, _ = conditioner(frequency, p)["input"]
    assert np.allclose(output, expected, rtol=1e-3)


def test_cx_floor_lowers_attenuation():
    frequency = np.array([1e6, 30e6])
    ideal, _ = conditioner(frequency, TYPICAL)["input"]
    floor, _ = conditioner(frequency, {**TYPICAL, "c_x": 0.1e-12})["input"]
    atten = lambda h: 20 * np.log10(abs(h[0] / h[1]))
    assert 0.6 < atten(ideal) - atten(floor) < 1.4


def test_node_p_capacitance_adds_a_zero():
    frequency = np.logspace(5, 8, 31)
    s = 2j * np.pi * frequency
    p = {**TYPICAL, "c_p": 0.3e-12}
    r1, r2, c1, c2, c_p = p["r1"], p["r2"], p["c1"], p["c2"], p["c_p"]
    expected = p["gain_out"] * (1 + s * r2 * c_p) / (1 + s * (r1 * (c1 + c2) + r2 * c_p)
                                                    + s ** 2 * r1 * r2 * (c1 * c2 + c1 * c_p + c2 * c_p))
    loaded, _ = conditioner(frequency, p)["input"]
    ideal, _ = conditioner(frequency, TYPICAL)["input"]
    assert np.allclose(loaded, expected, rtol=1e-3)
    assert not np.allclose(loaded, ideal, rtol=1e-2)


def test_r1_noise_reaches_output_above_the_band():
    frequency = np.array([1e11])
    density = output_noise(frequency, {**TYPICAL, "f_f": 300e6, "en2": 0.0, "irep2": 0.0}, 300.0)[0]
    r1_alone = TYPICAL["gain_out"] ** 2 * 8 * BOLTZMANN * 300.0 / TYPICAL["r1"]
    assert density == pytest.approx(r1_alone, rel=0.05)


def test_ota_noise_round_trip():
    frequency = np.array([30e6])
    p = {**TYPICAL, "gain_f": 1.055, "f_f": 270e6, "q_f": 0.4, "tau_zf": 1.5e-9, "c_x": 0.2e-12, "c_p": 0.2e-12}
    for en2 in (1.6e-17, 4e-17):
        responses = conditioner(frequency, {**p, "en2": en2})
        kt = BOLTZMANN * 300.0
        x_density = (np.abs(responses["r1"][1]) ** 2 * 8 * kt / p["r1"] + np.abs(responses["r2"][1]) ** 2 * 8 * kt / p["r2"]
                     + np.abs(responses["ota"][1]) ** 2 * 2 * en2)
        assert ota_noise(30e6, p, 300.0, x_density[0]) == pytest.approx(en2, rel=1e-9)
    with pytest.raises(MeasureError):
        ota_noise(30e6, p, 300.0, 1e-25)


def test_replica_noise_adds_at_the_output():
    frequency = np.array([30e6])
    without = output_noise(frequency, TYPICAL, 300.0, replicas=False)[0]
    assert output_noise(frequency, TYPICAL, 300.0)[0] == pytest.approx(without + TYPICAL["irep2"], rel=1e-12)
