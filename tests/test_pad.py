"""Matched 6 dB pad through ngspice"""

import numpy as np
import pytest

from measure import gain, noise
from measure.ngspice import read_table


def test_pad_reads_6_db_loss_and_6_db_noise_figure(run_deck):
    folder = run_deck("pad_6db.sp")

    frequency, ac = read_table(folder / "pad_ac.txt", ["v(out)", "v(in)", "v(emf)"])
    loss = -gain.s21_db(ac["v(out)"], ac["v(emf)"])
    assert loss == pytest.approx(np.full(frequency.size, 6.0), abs=0.05)
    assert -gain.gain_db(ac["v(out)"], ac["v(emf)"]) == pytest.approx(np.full(frequency.size, 12.02), abs=0.05)

    noise_frequency, densities = read_table(folder / "pad_noise.txt", ["onoise_spectrum", "onoise_rsource"])
    figure = noise.noise_figure_db(densities["onoise_spectrum"], [densities["onoise_rsource"]])
    assert figure == pytest.approx(np.full(noise_frequency.size, 6.0), abs=0.05)
    assert gain.band_max(noise_frequency, figure, 2.4e9, 2.5e9) == pytest.approx(6.0, abs=0.05)
