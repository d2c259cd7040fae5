# =============================================================================
# test_spectrum.py : SFDR and SNDR on sines with known answers
# =============================================================================

import numpy as np
import pytest

from measure.spectrum import analyse, sfdr_db, sndr_db
from measure.waveform import MeasureError

POINTS = 4096
CYCLES = 1001


def sine(amplitude=1.0, harmonic_dbc=None, points=POINTS, cycles=CYCLES):
    phase = 2 * np.pi * cycles * np.arange(points) / points
    wave = amplitude * np.sin(phase + 0.3)
    if harmonic_dbc is not None:
        wave += amplitude * 10 ** (harmonic_dbc / 20) * np.sin(3 * phase + 1.1)
    return wave


def test_quantised_sine_gives_textbook_sndr():
    levels = 2**10
    codes = np.round((sine() + 1) / 2 * (levels - 1))
    assert sndr_db(codes) == pytest.approx(6.02 * 10 + 1.76, abs=0.5)


def test_third_harmonic_sets_sfdr():
    assert sfdr_db(sine(harmonic_dbc=-70)) == pytest.approx(70, abs=0.5)


def test_sixty_four_point_record():
    result = analyse(sine(0.6, harmonic_dbc=-72, points=64, cycles=31))
    assert result["bin"] == 31
    assert result["sfdr_db"] == pytest.approx(72, abs=0.5)


def test_spur_on_either_side_of_the_signal():
    low = sine(harmonic_dbc=None) + 10 ** (-65 / 20) * np.sin(2 * np.pi * 300 * np.arange(POINTS) / POINTS)
    high = sine(harmonic_dbc=None) + 10 ** (-65 / 20) * np.sin(2 * np.pi * 1700 * np.arange(POINTS) / POINTS)
    assert sfdr_db(low) == pytest.approx(65, abs=0.2)
    assert sfdr_db(high) == pytest.approx(65, abs=0.2)


@pytest.mark.parametrize("bad", [np.zeros(64), np.ones(8), np.array([0.0, np.nan] * 32)])
def test_unusable_record_fails(bad):
    with pytest.raises(MeasureError):
        analyse(bad)
