import numpy as np
import pytest

from varpwm import measure
from varpwm.measure import MeasureError

from records import (CARRIER_HZ, CLKC_FIRST, CLKT_HZ, VDD, aligned_legs, clock_pwl, edge_pwl, frame_bits, sample_pwl,
                     square, tword)


# CROSSINGS AND MEANS

def test_crossings_find_each_direction():
    t = np.linspace(0, 1e-3, 10001)
    v = np.sin(2 * np.pi * 1e3 * t + 0.1)
    up, down = measure.crossings(t, v, 0.0, +1), measure.crossings(t, v, 0.0, -1)
    assert up == pytest.approx([1e-3 - 0.1 / (2 * np.pi * 1e3)], abs=1e-8)
    assert down == pytest.approx([0.5e-3 - 0.1 / (2 * np.pi * 1e3)], abs=1e-8)


def test_interval_means_of_a_pwm_wave():
    t = np.linspace(0, 10e-6, 100001)
    v = square(t, 0.3)
    assert measure.interval_means(t, v, [0, 5e-6, 10e-6]) == pytest.approx([0.3 * VDD] * 2, rel=1e-3)
    assert measure.high_fraction(t, v, VDD / 2, 1e-6, 9e-6) == pytest.approx(0.3, abs=1e-3)


def test_windows_outside_the_record_fail():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.interval_means(t, t, [0, 2e-6])
    with pytest.raises(MeasureError):
        measure.high_fraction(t, t, 0.5, 0.5e-6, 2e-6)


def test_settled_accepts_agreement_and_rejects_drift():
    measure.settled(1.0, 1.05, 0.1, "x")
    for first, second in ((1.0, 1.2), (1.2, 1.0)):
        with pytest.raises(MeasureError):
            measure.settled(first, second, 0.1, "x")
    with pytest.raises(MeasureError):
        measure.settled(float("nan"), 1.0, 0.1, "x")


# POP

def pop_of(values, first=3, stop=30e-6, clock=None):
    """Pop of a leg pair that carries values[n] in the carrier period starting at first + n + 0.5 us."""
    outp, outn = aligned_legs(stop, lambda n: values[n - first] if 0 <= n - first < len(values) else 0.0)
    t, (p, n, c) = sample_pwl([outp, outn, clock or clock_pwl(0.0, stop, CARRIER_HZ, CLKC_FIRST)])
    return measure.pop(t, p - n, measure.crossings(t, c, VDD / 2, +1))


def test_pop_returns_a_known_ten_period_mean():
    assert pop_of([0.004 * k for k in range(1, 11)]) == pytest.approx(0.022, abs=1e-6)


def test_pop_of_one_large_period_is_a_tenth_of_it():
    assert pop_of([0.1] + [0.0] * 10) == pytest.approx(0.01, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.03, -0.05), (-0.05, 0.03)])
def test_pop_takes_the_worst_run_in_both_orders(first, second):
    assert pop_of([first] * 5 + [0.0] * 5 + [second] * 5) == pytest.approx(0.025, abs=1e-6)


def test_pop_with_a_missing_carrier_edge_fails():
    edges = [0.5e-6 + k * 1e-6 for k in range(30) if k != 12]
    clock = edge_pwl(np.repeat(edges, 2) + np.tile([0.0, 0.5e-6], len(edges)), [VDD, 0.0] * len(edges), 0.0, 30e-6, 0.0)
    with pytest.raises(MeasureError, match="missing"):
        pop_of([0.1], clock=clock)


def test_pop_over_fewer_than_ten_periods_fails():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        measure.pop(t, np.zeros_like(t), np.arange(0.5e-6, 9.6e-6, 1e-6))


# TONE FIT

def test_fit_tone_returns_amplitude_phase_and_offset():
    t = np.linspace(0, 130e-6, 130001)
    omega = 2 * np.pi * 10e3
    edges = np.arange(21e-6, 71.01e-6, 1e-6)
    fit = measure.fit_tone(t, 0.7 * np.sin(omega * t + 0.4) - 0.05, 10e3, edges)
    assert (fit.amplitude, fit.phase, fit.offset) == pytest.approx((0.7, 0.4, -0.05), abs=1e-6)
    inverted = measure.fit_tone(t, -0.7 * np.sin(omega * t + 0.4), 10e3, edges)
    assert inverted.amplitude == pytest.approx(0.7, abs=1e-6)
    assert np.cos(inverted.phase - 0.4) == pytest.approx(-1, abs=1e-9)


def test_fit_tone_on_a_pwm_wave():
    t = np.arange(0, 72e-6, 1e-9)
    omega = 2 * np.pi * 10e3
    triangle = 2 * np.abs(((t * 1e6) % 1.0) - 0.5) - 0.5             # +-0.5 at 1 MHz
    pwm = np.where(0.3 * np.cos(omega * t - 1.0) > triangle, VDD, -VDD)
    fit = measure.fit_tone(t, pwm, 10e3, np.arange(21e-6, 71.01e-6, 1e-6))
    assert fit.amplitude == pytest.approx(0.6 * VDD, rel=2e-3)
    assert fit.phase == pytest.approx(np.pi / 2 - 1.0, abs=2e-3)


def test_half_period_fits_see_through_steady_harmonics():
    t = np.linspace(0, 130e-6, 130001)
    omega = 2 * np.pi * 10e3
    v = 0.7 * np.sin(omega * t + 0.4) + 0.007 * np.sin(2 * omega * t + 1.0) + 0.007 * np.sin(3 * omega * t)
    halves = [np.arange(start, start + 50.01e-6, 1e-6) for start in (21e-6, 71e-6)]
    plain = [measure.fit_tone(t, v, 10e3, edges).amplitude for edges in halves]
    assert abs(plain[0] - plain[1]) > 1e-3 * 0.7                       # the 2nd harmonic leaks
    fitted = [measure.fit_tone(t, v, 10e3, edges, harmonics=5).amplitude for edges in halves]
    assert fitted == pytest.approx([0.7, 0.7], rel=1e-6)


def test_fit_tone_on_a_short_or_garbled_record_fails():
    t = np.linspace(0, 60e-6, 60001)
    v = np.sin(2 * np.pi * 10e3 * t)
    with pytest.raises(MeasureError):
        measure.fit_tone(t, v, 10e3, np.arange(21e-6, 30.01e-6, 1e-6))
    with pytest.raises(MeasureError):
        measure.fit_tone(t, v, 10e3, np.arange(21e-6, 71.01e-6, 1e-6))
    v[30000] = np.nan
    with pytest.raises(MeasureError):
        measure.fit_tone(t, v, 10e3, np.arange(5e-6, 55.01e-6, 1e-6))


# EDGE DELAYS

def comparator_pair(delay_rise, delay_fall):
    t = np.arange(0, 4e-6, 0.1e-9)
    triangle = np.abs(((t / 1e-6) % 1.0) - 0.5) - 0.25          # zero at 0.25 and 0.75 us in each period
    rising = measure.crossings(t, triangle, 0.0, +1)
    falling = measure.crossings(t, triangle, 0.0, -1)
    out = np.zeros_like(t)
    for up in rising:
        after = [down for down in falling if down > up]
        stop = (after[0] + delay_fall) if after else t[-1] + 1
        out[(t >= up + delay_rise) & (t < stop)] = VDD
    return t, triangle, out


def test_edge_delays_per_direction():
    t, triangle, out = comparator_pair(3e-9, 5e-9)
    assert measure.edge_delays(t, triangle, t, out, VDD / 2, +1) == pytest.approx(3e-9, abs=0.15e-9)
    assert measure.edge_delays(t, triangle, t, out, VDD / 2, -1, (0.5e-6, None)) == pytest.approx(5e-9, abs=0.15e-9)


def test_edge_delay_without_output_edge_fails():
    t, triangle, _ = comparator_pair(3e-9, 5e-9)
    with pytest.raises(MeasureError):
        measure.edge_delays(t, triangle, t, np.zeros_like(t), VDD / 2, +1)


def test_spread_in_both_orders():
    assert measure.spread([1.0, 3.0, 2.0]) == 2.0
    assert measure.spread([3.0, 1.0, 2.0]) == 2.0
    with pytest.raises(MeasureError):
        measure.spread([1.0])


# SPECTRA

def test_tone_spectrum_known_distortion():
    t = np.linspace(0, 400e-6, 400001)
    v = 0.8 * np.sin(2 * np.pi * 5e3 * t) + 0.008 * np.sin(2 * np.pi * 10e3 * t) + 0.004 * np.sin(2 * np.pi * 15e3 * t)
    result = measure.tone_spectrum(t, v, 5e3, 100e-6, 1)
    assert result.fundamental == pytest.approx(0.8, rel=1e-3)
    assert result.thd_db == pytest.approx(20 * np.log10(np.hypot(0.008, 0.004) / 0.8), abs=0.05)
    assert result.thd_n_db >= result.thd_db - 0.01


def test_tone_spectrum_ignores_the_carrier():
    t = np.arange(0, 261e-6, 1e-9)
    reference = 0.5 * np.sin(2 * np.pi * 5e3 * t)
    triangle = 2 * np.abs(((t * 1e6) % 1.0) - 0.5) - 0.5             # +-0.5 at 1 MHz
    pwm = np.where(reference > triangle, VDD, -VDD)
    result = measure.tone_spectrum(t, pwm, 5e3, 60e-6, 1)
    assert result.fundamental == pytest.approx(VDD, rel=0.01)
    assert result.thd_db < -60


def test_tone_window_may_end_with_the_record():
    t = np.linspace(0, 121e-6, 121001)
    result = measure.tone_spectrum(t, 0.8 * np.sin(2 * np.pi * 10e3 * t), 10e3, 21e-6, 1)
    assert result.fundamental == pytest.approx(0.8, rel=1e-3)


def test_tone_window_outside_record_fails():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasureError):
        measure.tone_spectrum(t, np.sin(t), 5e3, 60e-6, 1)


# TEST WORD

def test_frame_decodes_counts():
    bits = [0, 0, *frame_bits(1258, 839), 0, 0]
    frames = measure.decode_frames(np.arange(len(bits)) * 1e-8, bits)
    assert [(frame.count_p, frame.count_n) for frame in frames] == [(1258, 839)]
    assert frames[0].start == pytest.approx(2e-8)


def test_word_is_sampled_mid_bit_from_its_first_rise():
    t = np.linspace(0, 3e-6, 30001)
    word = tword(t, frame_bits(1258, 839), 2e-6)
    word[(t > 0.5e-6) & (t < 0.6e-6)] = VDD    # before TEST rose, so it is not read
    times, bits = measure.sample_word(t, word, VDD / 2, 1 / CLKT_HZ, 1e-6)
    assert times[0] == pytest.approx(2e-6 + 0.5 / CLKT_HZ, abs=1e-9)
    frames = measure.decode_frames(times, bits)
    assert [(frame.count_p, frame.count_n) for frame in frames] == [(1258, 839)]


def test_word_that_never_rises_fails():
    t = np.linspace(0, 3e-6, 3001)
    with pytest.raises(MeasureError, match="never rises"):
        measure.sample_word(t, np.zeros_like(t), VDD / 2, 1 / CLKT_HZ, 1e-6)


def test_frame_with_bad_parity_fails():
    bits = frame_bits(1258, 839)
    bits[-2] ^= 1
    with pytest.raises(MeasureError, match="parity"):
        measure.decode_frames(np.arange(len(bits)) * 1e-8, bits)


def test_frame_cut_by_test_low_fails():
    # TEST falling mid-frame used to pull TWORD low: the rest of the counts and the stop bit read 0.
    bits = frame_bits(1258, 839)
    bits[14:] = [0] * (len(bits) - 14)
    with pytest.raises(MeasureError):
        measure.decode_frames(np.arange(len(bits)) * 1e-8, bits)


def test_frame_cut_by_the_record_end_fails():
    bits = frame_bits(1258, 839)[:20]
    with pytest.raises(MeasureError, match="cut"):
        measure.decode_frames(np.arange(len(bits)) * 1e-8, bits)


def test_no_frame_fails():
    with pytest.raises(MeasureError):
        measure.decode_frames(np.arange(30) * 1e-8, [0] * 30)


def test_transfer_error_sign_and_scale():
    assert measure.transfer_error_pct(0.45, 0.225) == pytest.approx(0)
    assert measure.transfer_error_pct(0.459, 0.225) == pytest.approx(1.0)
    assert measure.transfer_error_pct(-0.45, 0.225) == pytest.approx(100)


def test_read_wrdata_rejects_garbled_files(tmp_path):
    path = tmp_path / "x.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 nan\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a", "b"])
    path.write_text("0 1 0\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a", "b"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt", ["a"])


def test_fit_amplitude_of_part_of_a_window():
    t = np.arange(0, 80e-6, 2e-9)
    edges = np.arange(1e-6, 54e-6, 1e-6)
    rest = 0.002 * np.sin(2 * np.pi * 3e4 * t) - 0.01
    v = 0.45 * np.sin(2 * np.pi * 1e4 * t + 0.3) + rest
    whole = measure.fit_tone(t, v, 10e3, edges, harmonics=3)
    assert measure.fit_amplitude(t, v, 10e3, edges[:27], whole) == pytest.approx(0.45, rel=1e-5)
    louder = 0.9 * np.sin(2 * np.pi * 1e4 * t + 0.3) + rest
    assert measure.fit_amplitude(t, louder, 10e3, edges[26:], whole) == pytest.approx(0.9, rel=1e-5)


def test_fit_amplitude_needs_a_whole_window_fit():
    t = np.arange(0, 80e-6, 2e-9)
    v = np.sin(2 * np.pi * 1e4 * t)
    with pytest.raises(MeasureError):
        measure.fit_amplitude(t, v, 10e3, np.arange(1e-6, 27e-6, 1e-6), measure.ToneFit(1.0, 0.0, 0.0))
