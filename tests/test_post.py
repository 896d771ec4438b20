import numpy as np
import pytest

from varpwm import measure, post
from varpwm.measure import MeasureError

from records import (CARRIER_HZ, CLKT_HZ, VDD, clock_pwl, constant, edge_pwl, frame_bits, pwm_legs, sample_pwl,
                     write)

# The benches' timing: CLKC rises at 0.5 us + k us, CLKT starts at 60 us and TEST rises at 61.2 us.
START, END = 55e-6, 127e-6


def count_record(path, duty, drop, counts=None):
    mean = (2 * duty - 1) * (VDD - 2 * drop)
    outp, outn = pwm_legs(START, END, lambda t: mean, drop, VDD - drop)
    full = 64e-6 * CLKT_HZ
    counts = counts or (round(duty * full), round((1 - duty) * full))
    first_bit = 125.5e-6 + 4 / CLKT_HZ
    bit_times = first_bit + np.arange(27) / CLKT_HZ
    word = edge_pwl([*bit_times, bit_times[-1] + 1 / CLKT_HZ], [bit * VDD for bit in frame_bits(*counts)] + [0.0],
                    START, END, 0.0)
    signals = [outp, outn, clock_pwl(START, END, CARRIER_HZ, 55.5e-6), clock_pwl(START, END, CLKT_HZ, 60e-6),
               edge_pwl([61.2e-6], [VDD], START, END, 0.0), word,
               constant(START, END, VDD / 2 + mean / 4), constant(START, END, VDD / 2 - mean / 4)]
    write(path / "count.txt", *sample_pwl(signals))


def test_count_matches_duty_and_voltage(tmp_path):
    count_record(tmp_path, 0.6, 0.0)
    figures = post.count(tmp_path, VDD)
    assert (figures["count_p"], figures["count_n"]) == (1258, 839)
    assert figures["error_pct"] < 0.05
    assert figures["transfer_error_pct"] < 0.05


def test_dc_output_is_the_leg_voltage_not_the_duty(tmp_path):
    # Legs that carry 50 mV of switch drop each: the duty alone would read 2.2 % high.
    count_record(tmp_path, 0.6, 0.05)
    figures = post.count(tmp_path, VDD)
    assert figures["output_v"] == pytest.approx(0.2 * (VDD - 0.1), abs=1e-3)
    assert figures["transfer_error_pct"] < 0.05


@pytest.mark.parametrize("counts, leg", [((1308, 839), "p"), ((1258, 889), "n")])
def test_count_error_takes_the_worse_leg(tmp_path, counts, leg):
    count_record(tmp_path, 0.6, 0.0, counts)
    figures = post.count(tmp_path, VDD)
    assert figures["error_pct"] == pytest.approx(50 / 2097.152 * 100, abs=0.05)
    assert figures[f"error_{leg}_pct"] == figures["error_pct"]


def test_count_without_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.count(tmp_path, VDD)


def delay_records(path, rise, fall):
    """Three DC cases with the given comparator delays (s) for zero, high and low input."""
    for (case, share), offset in zip(post.DC_CASES.items(), (0.0, 0.08, -0.08)):
        start, end = 58e-6, 72e-6
        peaks = np.arange(start - 0.5e-6, end + 1e-6, 0.5e-6)
        tri = (peaks, VDD / 2 + np.where(np.round((peaks - 0.5e-6) * 2e6) % 2 == 0, -0.125, 0.125))
        t_fine = np.arange(start, end, 0.5e-9)
        difference = 0.45 * (np.interp(t_fine, *tri) - VDD / 2) + 0.45 * offset
        ups, downs = measure.crossings(t_fine, difference, 0.0, +1), measure.crossings(t_fine, difference, 0.0, -1)
        edges = sorted([(time + rise[case], VDD) for time in ups] + [(time + fall[case], 0.0) for time in downs])
        cmp = edge_pwl(*zip(*edges), start, end, VDD if difference[0] > 0 else 0.0)
        cp = (t_fine, VDD * 0.58 + difference / 2)
        cn = (t_fine, VDD * 0.58 - difference / 2)
        signals = [cp, cn, cmp, tri, constant(start, end, VDD / 2), clock_pwl(start, end, CARRIER_HZ, 58.5e-6),
                   constant(start, end, 0.0), constant(start, end, 0.0), constant(start, end, VDD + 0.02),
                   constant(start, end, 0.0)] + [constant(start, end, 0.3)] * 6
        write(path / f"delay_{share}.txt", *sample_pwl(signals))


@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_delay_spread_takes_the_worse_edge(tmp_path, worse):
    wide = {"zero": 3e-9, "high": 4e-9, "low": 2.5e-9}
    narrow = {"zero": 3e-9, "high": 3.2e-9, "low": 3e-9}
    delay_records(tmp_path, wide if worse == "rise" else narrow, narrow if worse == "rise" else wide)
    figures = post.delay(tmp_path, VDD)
    assert figures["spread_ns"] == pytest.approx(1.5, abs=0.05)
    assert figures[f"{worse}_spread_ns"] == pytest.approx(1.5, abs=0.05)
    assert figures["rise_high_ns"] == pytest.approx(wide["high"] * 1e9 if worse == "rise" else 3.2, abs=0.05)
    assert figures["ripple_ratio_zero"] < 0.02
    assert figures["supply_bounce_v"] == pytest.approx(0.02, abs=1e-6)
    assert figures["device_stress_v"] == pytest.approx(VDD + 0.02, abs=1e-6)


def startup_record(path, output):
    start, end = 0.0, 122e-6
    base, overload = 0.135, 0.675
    outp, outn = pwm_legs(start, end, output)
    source = (np.array([0, 5e-6, 70e-6, 70.01e-6, 90e-6, 90.01e-6, end]),
              np.array([0, base, base, overload, overload, base, base]))
    signals = [outp, outn, clock_pwl(start, end, CARRIER_HZ, 0.5e-6),
               (source[0], VDD / 2 + source[1] / 2), (source[0], VDD / 2 - source[1] / 2)]
    write(path / "startup.txt", *sample_pwl(signals))


def healthy(t):
    target = 0.27
    if t < 10e-6:
        return 0.0
    if t < 70e-6:
        return target * (1 - np.exp(-(t - 10e-6) / 4e-6))
    if t < 90e-6:
        return 1.0
    return target + (1.0 - target) * np.exp(-(t - 90e-6) / 3e-6)


def test_startup_times(tmp_path):
    startup_record(tmp_path, healthy)
    figures = post.startup(tmp_path, VDD)
    # 1 % of full scale is 9 mV: 4 us * ln(270 / 9) and 3 us * ln(730 / 9), to the next carrier edge
    assert figures["settle_us"] == pytest.approx(4 * np.log(30), abs=1.6)
    assert figures["recovery_us"] == pytest.approx(3 * np.log(730 / 9), abs=1.6)


def test_output_latched_after_overload_fails(tmp_path):
    startup_record(tmp_path, lambda t: healthy(t) if t < 70e-6 else 1.0)
    with pytest.raises(MeasureError, match="twice the input"):
        post.startup(tmp_path, VDD)


def test_bridge_that_never_starts_fails(tmp_path):
    startup_record(tmp_path, lambda t: -2 * VDD)
    with pytest.raises(MeasureError):
        post.startup(tmp_path, VDD)
