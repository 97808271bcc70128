import math

import numpy as np
import pytest

from bobreso import network


def test_motional_elements():
    assert network.LM == pytest.approx(530.516e-9, rel=1e-6)
    assert network.CM == pytest.approx(132.629e-15, rel=1e-5)
    assert network.FP == pytest.approx(607.46e6, abs=0.01e6)


def test_resonator_is_resistive_at_series_resonance():
    impedance = network.resonator_impedance(network.FS)
    shunt = 1 / (2 * math.pi * network.FS * network.C0)

    # Rm in parallel with C0
    expected = 1 / (1 / network.RM + 1 / (-1j * shunt))
    assert impedance == pytest.approx(expected, rel=1e-9)


def test_series_resonance_at_typical_cs():
    frequency, resistance = network.series_resonance(1.75e-12)
    assert frequency == pytest.approx(606.431e6, abs=1e3)
    assert resistance == pytest.approx(50.86, abs=0.01)

    reactance = network.compound_impedance(frequency, 1.75e-12).imag
    assert abs(reactance) < 1e-6


def test_both_arms_count():
    # One C_s of 0.875 pF in series equals 1.75 pF in each arm
    frequency = np.array([604e6, 606e6, 607e6])
    both = network.compound_impedance(frequency, 1.75e-12)
    single = network.resonator_impedance(frequency) + 1 / (1j * 2 * np.pi * frequency * 0.875e-12)
    assert both == pytest.approx(single, rel=1e-12)


def test_pad_shunt_across_resonator():
    # Two shunts of 200 kohm in series across Z = R + jX add about (X^2 - R^2) / 400 kohm
    frequency = 606.4e6
    resonator = network.resonator_impedance(frequency)
    plain = network.compound_impedance(frequency, 1.75e-12)
    shunted = network.compound_impedance(frequency, 1.75e-12, 200e3)

    expected = (resonator.imag ** 2 - resonator.real ** 2) / 400e3
    assert shunted.real - plain.real == pytest.approx(expected, rel=0.01)


def test_pad_shunt_raises_series_resistance():
    frequency, resistance = network.series_resonance(1.75e-12)
    shunted_frequency, shunted = network.series_resonance(1.75e-12, 200e3)
    assert 0.2 < shunted - resistance < 0.3
    assert 0 < shunted_frequency - frequency < 1e3


def test_larger_cs_lowers_both():
    results = [network.series_resonance(cs_pf * 1e-12) for cs_pf in (0.5, 1.0, 1.75, 3.0, 5.0)]
    frequencies = [frequency for frequency, _ in results]
    resistances = [resistance for _, resistance in results]
    assert frequencies == sorted(frequencies, reverse=True)
    assert resistances == sorted(resistances, reverse=True)
    assert all(network.FS < frequency < network.FP for frequency in frequencies)


@pytest.mark.parametrize("cs", [0.0, -1.75e-12, float("nan"), float("inf")])
def test_bad_cs_raises(cs):
    with pytest.raises(ValueError):
        network.series_resonance(cs)


@pytest.mark.parametrize("pad_shunt", [0.0, -200e3, float("nan")])
def test_bad_pad_shunt_raises(pad_shunt):
    with pytest.raises(ValueError):
        network.series_resonance(1.75e-12, pad_shunt)


def test_no_resonance_raises():
    # 1 fF outweighs the largest inductive reactance of the resonator
    with pytest.raises(ValueError):
        network.series_resonance(1e-15)
