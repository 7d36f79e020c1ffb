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


def test_added_noise_against_a_290_k_source():
    # a 50 ohm source at 290 K through a gain of 2 gives 4 k 290 50 * 4 at the output
    source_power = 4 * noise.BOLTZMANN * 290 * 50 * 4
    added = np.sqrt(np.array([0.0, 1.0, 3.0]) * source_power)
    figure = noise.noise_figure_added_db(added, [np.full(3, 2.0)], [50.0])
    assert figure == pytest.approx([0.0, 10 * np.log10(2), 10 * np.log10(4)], abs=1e-9)


def test_two_added_sources_add_in_power():
    single = 4 * noise.BOLTZMANN * 290 * 50
    figure = noise.noise_figure_added_db(np.array([np.sqrt(2 * single)]), [np.array([1.0]), np.array([1.0])], [50.0, 50.0])
    assert figure == pytest.approx([10 * np.log10(2)], abs=1e-9)


@pytest.mark.parametrize(
    "added, gains, resistances",
    [([1e-9], [[0.0]], [50.0]), ([-1e-9], [[1.0]], [50.0]), ([1e-9], [[1.0]], [0.0]), ([1e-9], [[1.0]], [50.0, 50.0]),
     ([1e-9, 1e-9], [[1.0]], [50.0]), ([1e-9], [], []), ([np.nan], [[1.0]], [50.0])],
    ids=["zero gain", "negative density", "zero resistance", "count", "length", "no source", "nan"],
)
def test_bad_added_noise_inputs_fail(added, gains, resistances):
    with pytest.raises(MeasureError):
        noise.noise_figure_added_db(np.array(added), [np.array(gain) for gain in gains], resistances)
