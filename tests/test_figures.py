# ==============================================================================
# test_figures.py : reading the runs behind the datasheet plots
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from doc.figures.figures import (FigureError, delay_points, draw_model_spectrum, fits, model_codes, spectrum_db,
                           worst_corner, worst_draw)
from doc.results import load_config
from measure.spectrum import sndr_db

CASE = Path(__file__).resolve().parent / "cases" / "results"
VDD  = 1.8
STEP = 10e-12

# Made-up regeneration of each edge of q, unequal so that a swap shows
RISING  = (0.70e-9, 50e-12)
FALLING = (0.80e-9, 60e-12)


def delay(size, rising):
    t0, tau = RISING if rising else FALLING
    return t0 + tau * np.log(1 / size)


def record(inputs, period=10e-9):
    """Clock rising at each period's start and the input held over each period."""
    time = np.arange(0, len(inputs) * period, STEP)
    phase = time % period
    clock = VDD * np.clip((phase - 1e-9) / 100e-12, 0, 1) * (phase < period / 2)
    index = np.minimum((time // period).astype(int), len(inputs) - 1)
    difference = np.asarray(inputs)[index]
    return {"time": time, "v(clk)": clock, "v(vdd)": np.full_like(time, VDD),
            "v(inp)": 0.9 + difference / 2, "v(inn)": 0.9 - difference / 2}


SIZES  = [1e-3, 2e-3, 5e-3, 10e-3, 20e-3, 50e-3, 100e-3, 200e-3]
SIGNS  = [1, -1, 1, -1, 1, -1, 1, -1]
INPUTS = [0.5e-3 * (-1) ** n for n in range(4)] + [size * sign for size, sign in zip(SIZES, SIGNS)]


def printed(sizes=SIZES, signs=SIGNS):
    return {f"delay_{size * 1e3:g}mv_ns": delay(size, sign > 0) * 1e9 for size, sign in zip(sizes, signs)}


# ------------------------------------------------------------------------------
# Comparator delay
# ------------------------------------------------------------------------------

def test_each_delay_takes_the_edge_of_its_input_sign():
    points = delay_points(printed() | {"decision_ns": 1.2}, record(INPUTS))
    assert [size for size, _, _ in points] == pytest.approx(SIZES)
    assert [rising for _, _, rising in points] == [sign > 0 for sign in SIGNS]


def test_swapped_input_signs_swap_the_edges():
    points = delay_points(printed(), record([-value for value in INPUTS]))
    assert [rising for _, _, rising in points] == [sign < 0 for sign in SIGNS]


def test_fits_give_each_edge_its_own_line():
    lines = fits(delay_points(printed(), record(INPUTS)))
    assert lines[True] == pytest.approx(RISING, rel=1e-3)
    assert lines[False] == pytest.approx(FALLING, rel=1e-3)


def test_delay_of_an_input_that_the_record_lacks_fails():
    with pytest.raises(FigureError):
        delay_points(printed() | {"delay_3mv_ns": 1.1}, record(INPUTS))


def test_no_delay_figures_fail():
    with pytest.raises(FigureError):
        delay_points({"decision_ns": 1.2}, record(INPUTS))


def test_one_edge_with_too_few_points_fails():
    with pytest.raises(FigureError):
        fits(delay_points(printed(SIZES[:4], [1, 1, 1, -1]), record(INPUTS[:4] + [1e-3, 2e-3, 5e-3, -10e-3])))


# ------------------------------------------------------------------------------
# Worst corner of a row
# ------------------------------------------------------------------------------

@pytest.fixture
def config():
    return load_config("signoff/tiny.toml", CASE)


@pytest.mark.parametrize("values", [[(1.2, "tt"), (1.4, "ss")], [(1.4, "ss"), (1.2, "tt")]])
def test_worst_corner_of_a_maximum(config, values):
    assert worst_corner(config, {"delay": values}, "delay", None)[0] == "ss"


@pytest.mark.parametrize("values", [[(66.0, "ss temp=-20"), (70.5, "tt")], [(70.5, "tt"), (66.0, "ss temp=-20")]])
def test_worst_corner_of_a_minimum(config, values):
    assert worst_corner(config, {"sfdr": values}, "sfdr", None)[0] == "ss"


def test_given_corner_wins(config):
    assert worst_corner(config, None, "delay", "tt")[0] == "tt"


@pytest.mark.parametrize("values", [None, {}, {"delay": [(1.4, "nokit")]}])
def test_worst_corner_without_a_run_fails(config, values):
    with pytest.raises(FigureError):
        worst_corner(config, values, "delay", None)


# ------------------------------------------------------------------------------
# Spectrum and model records
# ------------------------------------------------------------------------------

def test_spectrum_of_a_known_sine():
    n = np.arange(64)
    samples = np.sin(2 * np.pi * 31 * n / 64) + 1e-3 * np.sin(2 * np.pi * 3 * 31 * n / 64 + 0.3)
    bins, power = spectrum_db(samples)
    assert power[31] == pytest.approx(0.0)
    # the third harmonic, bin 93, folds to bin 29
    assert power[29] == pytest.approx(-60.0, abs=0.01)
    assert bins.size == 33


def test_model_codes_are_read(tmp_path):
    (tmp_path / "sine.txt").write_text("12 0.5\n13 0.6\n\n1023 1.19\n")
    assert model_codes(tmp_path / "sine.txt").tolist() == [12, 13, 1023]


@pytest.mark.parametrize("text", [None, "", "twelve 0.5\n", "12.5 0.5\n"])
def test_missing_or_garbled_model_codes_fail(tmp_path, text):
    if text is not None:
        (tmp_path / "sine.txt").write_text(text)
    with pytest.raises(FigureError):
        model_codes(tmp_path / "sine.txt")


@pytest.mark.parametrize("figures", [[("sine_1001.codes", 57.2), ("sine_1002.codes", 56.4)],
                                     [("sine_1002.codes", 56.4), ("sine_1001.codes", 57.2)]])
def test_worst_draw_of_a_lowest_figure(figures):
    assert worst_draw(figures, lowest=True) == ("sine_1002.codes", 56.4)


@pytest.mark.parametrize("figures", [[("ramp_1001.codes", 0.31), ("ramp_1002.codes", 0.44)],
                                     [("ramp_1002.codes", 0.44), ("ramp_1001.codes", 0.31)]])
def test_worst_draw_of_a_highest_figure(figures):
    assert worst_draw(figures, lowest=False) == ("ramp_1002.codes", 0.44)


def quantised_sine(noise, seed):
    n = np.arange(1024)
    wave = 511.5 + 480 * np.sin(2 * np.pi * 479 * n / 1024) + np.random.default_rng(seed).normal(0, noise, n.size)
    return np.clip(np.round(wave), 0, 1023).astype(int)


def model_run(folder, noises, printed):
    (folder / "model").mkdir(parents=True)
    for seed, noise in noises.items():
        (folder / "model" / f"sine_{seed}.codes").write_text(
            "".join(f"{code} 0.0\n" for code in quantised_sine(noise, seed)))
    (folder / "command.log").write_text(f"sndr_db = {printed}\n")


@pytest.mark.parametrize("noises, noisier", [({1001: 0.0, 1002: 2.0}, 1002), ({1001: 2.0, 1002: 0.0}, 1001)])
def test_model_spectrum_takes_the_noisier_draw(tmp_path, noises, noisier):
    quiet, noisy = (quantised_sine(noise, seed) for seed, noise in sorted(noises.items(), key=lambda pair: pair[1]))
    model_run(tmp_path, noises, f"{sndr_db(noisy):.2f}")
    assert sndr_db(noisy) < sndr_db(quiet) - 3
    caption = draw_model_spectrum(tmp_path, 5e6, tmp_path / "spectrum.png")
    assert f"sine_{noisier}.codes" in caption
    assert (tmp_path / "spectrum.png").is_file()


def test_model_spectrum_unlike_the_printed_figure_fails(tmp_path):
    model_run(tmp_path, {1001: 0.0, 1002: 2.0}, "70.00")
    with pytest.raises(FigureError):
        draw_model_spectrum(tmp_path, 5e6, tmp_path / "spectrum.png")


def test_model_run_without_records_fails(tmp_path):
    (tmp_path / "command.log").write_text("sndr_db = 57\n")
    with pytest.raises(FigureError):
        draw_model_spectrum(tmp_path, 5e6, tmp_path / "spectrum.png")
