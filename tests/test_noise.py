import math

import pytest

from kaumix import noise

T = 27.0
SOURCE = math.sqrt(4 * noise.K * (T + 273.15) * 50)


def test_noiseless_circuit_reads_pi_squared_over_four():
    # Only the source's noise at the output: (1 - d) N_sw + d N_bal with N_bal = N_sw.
    gain = 3.0
    value = noise.nf_ssb_est_db(gain * SOURCE, gain * SOURCE, gain, T)
    assert value == pytest.approx(10 * math.log10(math.pi ** 2 / 4), abs=1e-6)


def test_doubling_output_noise_power_adds_3_db_and_gain_subtracts():
    base = noise.nf_ssb_est_db(5 * SOURCE, 5 * SOURCE, 2.0, T)
    assert noise.nf_ssb_est_db(5 * SOURCE * math.sqrt(2), 5 * SOURCE * math.sqrt(2), 2.0, T) == pytest.approx(base + 3.0103, abs=1e-3)
    assert noise.nf_ssb_est_db(5 * SOURCE, 5 * SOURCE, 4.0, T) == pytest.approx(base - 6.0206, abs=1e-3)


def test_balanced_point_weight_either_order():
    low = noise.nf_ssb_est_db(SOURCE, 3 * SOURCE, 1.0, T)
    high = noise.nf_ssb_est_db(3 * SOURCE, SOURCE, 1.0, T)
    assert high > low  # the switched point carries 0.8 of the weight


def test_missing_or_bad_values_fail():
    with pytest.raises(noise.NoiseError):
        noise.nf_ssb_est_db(0.0, SOURCE, 1.0, T)
    with pytest.raises(noise.NoiseError):
        noise.nf_ssb_est_db(SOURCE, float("nan"), 1.0, T)
    with pytest.raises(noise.NoiseError):
        noise.nf_ssb_est_db(SOURCE, SOURCE, None, T)


def test_resistor_noise_ratio():
    r = 1000.0
    onoise = math.sqrt(4 * noise.K * 300.15 * r)
    assert noise.resistor_noise_ratio(onoise, r, 27) == pytest.approx(1.0)
    assert noise.resistor_noise_ratio(onoise / 2, r, 27) == pytest.approx(0.25)
