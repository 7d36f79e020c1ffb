"""Rollett K and delta"""

import numpy as np
import pytest

from measure import MeasureError, stability


def two_port(s11, s12, s21, s22):
    return np.array([[[s11, s12], [s21, s22]]], complex)


def test_matched_6_db_attenuator():
    s = two_port(0, 0.5, 0.5, 0)
    assert stability.delta(s) == pytest.approx([0.25])
    assert stability.rollett_k(s) == pytest.approx([2.125])


def test_stable_amplifier():
    s = two_port(0.5, 0.05, 3.0, 0.4)
    assert stability.delta(s) == pytest.approx([0.05])
    assert stability.rollett_k(s) == pytest.approx([1.975])


def test_potentially_unstable_amplifier_reads_negative_k():
    s = two_port(0.9, 0.2, 5.0, 0.9)
    assert stability.delta(s) == pytest.approx([0.19])
    assert stability.rollett_k(s) == pytest.approx([(1 - 0.81 - 0.81 + 0.19 ** 2) / 2])


def test_phase_enters_delta():
    s = two_port(0.5j, 0.1, 1.0, 0.5j)
    assert stability.delta(s) == pytest.approx([0.35])


def test_refuses_unilateral_bad_shape_and_nan():
    with pytest.raises(MeasureError, match="zero"):
        stability.rollett_k(two_port(0.1, 0.0, 3.0, 0.1))
    with pytest.raises(MeasureError, match="shape"):
        stability.delta(np.zeros((2, 2)))
    with pytest.raises(MeasureError, match="NaN"):
        stability.rollett_k(two_port(np.nan, 0.1, 3.0, 0.1))
