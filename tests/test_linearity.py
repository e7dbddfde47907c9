import numpy as np
import pytest

from measure.linearity import histogram_dnl, linearity, read_histogram, read_transitions, sndr_db, worst
from measure.readings import MeasureError

CODES = 1024


def ideal_levels(offset=0.0, gain=1.0):
    return offset + gain * np.arange(1, CODES, dtype=float)


def test_ideal_converter_is_flat_with_any_offset_and_gain():
    dnl, inl, missing = linearity(ideal_levels(offset=0.37, gain=1.02))
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9
    assert missing == []


def test_one_wide_code():
    levels = ideal_levels()
    levels[500:] += 0.5  # code 500 is 1.5 LSB wide
    dnl, inl, missing = linearity(levels)
    step = (levels[-1] - levels[0]) / (CODES - 2)
    assert dnl[499] == pytest.approx(1.5 / step - 1, abs=1e-9)
    assert dnl[498] == pytest.approx(1 / step - 1, abs=1e-9)
    assert worst(dnl) == pytest.approx(0.5, abs=0.01)
    assert missing == []


def test_missing_code_and_its_dnl():
    levels = ideal_levels()
    levels[300:] -= 1.0  # code 300 has no width
    dnl, _, missing = linearity(levels)
    assert missing == [300]
    assert worst(dnl) == pytest.approx(-1.0, abs=0.01)


def test_bow_gives_inl_against_the_end_point_line():
    codes = np.arange(1, CODES, dtype=float)
    bow = 0.8 * 4 * (codes - 1) * (CODES - 1 - codes) / (CODES - 2) ** 2
    _, inl, _ = linearity(codes + bow)
    assert worst(inl) == pytest.approx(0.8, abs=0.01)
    assert inl[0] == pytest.approx(0.0, abs=1e-9)
    assert inl[-1] == pytest.approx(0.0, abs=1e-9)


def test_worst_keeps_the_sign_in_either_order():
    assert worst([0.4, -0.6]) == -0.6
    assert worst([-0.6, 0.4]) == -0.6
    assert worst([0.7, -0.2]) == 0.7
    assert worst([-0.2, 0.7]) == 0.7


def test_reversed_levels_fail():
    with pytest.raises(MeasureError):
        linearity(ideal_levels()[::-1])


def test_short_list_fails():
    with pytest.raises(MeasureError):
        linearity(ideal_levels()[:-1])


def quantised_sine(samples, cycles, noise=0.0, seed=3):
    n = np.arange(samples)
    x = 512 + 511 * np.sin(2 * np.pi * cycles * n / samples)
    x = x + np.random.default_rng(seed).normal(0.0, noise, samples)
    return np.clip(np.floor(x), 0, 1023)


def test_ideal_ten_bit_quantiser():
    # 6.02 N + 1.76 dB for a full-scale sine, less 0.009 dB for 511 of 512 LSB
    assert sndr_db(quantised_sine(4096, 1021), 1021) == pytest.approx(61.96, abs=0.3)


def test_added_noise_lowers_the_sndr_as_expected():
    # quantisation (1/12 LSB^2) plus 0.5 LSB rms of noise against a 511 LSB sine
    expected = 10 * np.log10(511**2 / 2 / (1 / 12 + 0.25))
    assert sndr_db(quantised_sine(4096, 1021, noise=0.5), 1021) == pytest.approx(expected, abs=0.4)


def test_wrong_bin_gives_a_poor_figure():
    codes = quantised_sine(4096, 1021)
    assert sndr_db(codes, 1020) < 0


def test_tone_above_nyquist_fails():
    with pytest.raises(MeasureError):
        sndr_db(quantised_sine(64, 31), 40)


def test_read_transitions(tmp_path):
    path = tmp_path / "transitions.txt"
    path.write_text("".join(f"{k} {k - 0.5:.6f}\n" for k in range(1, CODES)))
    levels = read_transitions(str(path))
    assert levels[0] == 0.5 and levels[-1] == 1022.5


def test_read_transitions_with_a_gap_fails(tmp_path):
    path = tmp_path / "transitions.txt"
    path.write_text("".join(f"{k} {k:.6f}\n" for k in range(1, CODES) if k != 77))
    with pytest.raises(MeasureError):
        read_transitions(str(path))


def test_read_garbled_transitions_fails(tmp_path):
    path = tmp_path / "transitions.txt"
    path.write_text("".join(f"{k} {k:.6f}\n" for k in range(1, CODES)).replace("500 500.000000", "500 x"))
    with pytest.raises(MeasureError):
        read_transitions(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_transitions(str(tmp_path / "none.txt"))


def test_histogram_of_a_flat_ramp():
    counts = np.full(CODES, 16)
    counts[0] = counts[-1] = 40
    assert np.max(np.abs(histogram_dnl(counts))) == 0.0


def test_histogram_with_a_wide_and_a_missing_code():
    counts = np.full(CODES, 16)
    counts[100] = 24
    counts[700] = 0
    dnl = histogram_dnl(counts)
    mean = (16 * 1020 + 24) / 1022
    assert dnl[99] == pytest.approx(24 / mean - 1)
    assert dnl[699] == pytest.approx(-1.0)


def test_histogram_of_the_wrong_length_fails():
    with pytest.raises(MeasureError):
        histogram_dnl(np.full(CODES - 1, 16))


def test_read_histogram_with_a_fraction_fails(tmp_path):
    path = tmp_path / "histogram.txt"
    path.write_text("".join(f"{k} {16.5 if k == 3 else 16}\n" for k in range(CODES)))
    with pytest.raises(MeasureError):
        read_histogram(str(path))
