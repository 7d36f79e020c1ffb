"""Noise figure from output densities"""

import numpy as np
import pytest

from measure import MeasureError, noise


def test_known_noise_figures():
    total = np.array([2e-9, 2e-9, 1e-9])
    assert noise.noise_figure_db(total, [np.array([1e-9, 1e-9, 1e-9])]) == pytest.approx([6.0206, 6.0206, 0.0], abs=1e-4)
    # two source resistors of a differential input add in power
    both = noise.noise_figure_db(total, [np.array([1e-9, 1e-9, 0.5e-9]), np.array([1e-9, 1e-9, 0.5e-9])])
    assert both == pytest.approx([3.0103, 3.0103, 3.0103], abs=1e-4)


def test_single_array_of_sources_is_one_source():
    assert noise.noise_figure_db(np.array([3e-9]), np.array([1e-9])) == pytest.approx([20 * np.log10(3)])


@pytest.mark.parametrize(
    "total, source",
    [([1e-9], [2e-9]), ([1e-9], [0.0]), ([0.0], [0.0]), ([1e-9], [-1e-10]), ([1e-9], [np.nan]), ([1e-9, 1e-9], [1e-10])],
    ids=["source above total", "zero source", "zero total", "negative", "nan", "length"],
)
def test_bad_densities_fail(total, source):
    with pytest.raises(MeasureError):
        noise.noise_figure_db(np.array(total), [np.array(source)])


def test_sources_adding_above_total_fail():
    with pytest.raises(MeasureError, match="more than the total"):
        noise.noise_figure_db(np.array([1e-9]), [np.array([0.8e-9]), np.array([0.8e-9])])


def test_no_source_fails():
    with pytest.raises(MeasureError):
        noise.noise_figure_db(np.array([1e-9]), [])
