import numpy as np
import pytest

from varpwm import measure, post
from varpwm.measure import MeasureError

from records import (CARRIER_HZ, CLKC_FIRST, CLKT_HZ, VDD, aligned_legs, clock_pwl, constant, edge_pwl, frame_bits,
                     gates, natural_legs, pwm_legs, sample_pwl, write)

# CLKC rises at 0.5 us + k us and EN at 1 us. The self-check windows run from 26 us to 36 us in idle and
# efficiency, and from 21 us in the other benches.


# IDLE

def idle_record(path, output, ivdd=-0.45e-3, ipvdd=-0.15e-3, clock=None):
    stop = 36e-6
    outp, outn = aligned_legs(stop, output)
    signals = [outp, outn, clock or clock_pwl(0.0, stop, CARRIER_HZ, CLKC_FIRST),
               constant(0.0, stop, ivdd), constant(0.0, stop, ipvdd)]
    write(path / "idle.txt", *sample_pwl(signals))


def test_idle_figures(tmp_path):
    idle_record(tmp_path, lambda n: -0.003 if n >= 9 else 0.0)
    figures = post.idle(tmp_path, VDD)
    assert figures["supply_ma"] == pytest.approx(0.6, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(3.0, abs=1e-4)
    assert figures["pop_mv"] == pytest.approx(3.0, abs=1e-4)


def test_idle_windows_start_at_26_us(tmp_path):
    idle_record(tmp_path, lambda n: 0.003 if n < 25 else 0.001)
    assert post.idle(tmp_path, VDD)["offset_mv"] == pytest.approx(1.0, abs=1e-4)


def test_idle_offset_that_still_moves_fails(tmp_path):
    idle_record(tmp_path, lambda n: 0.003 if n < 31 else 0.004)
    with pytest.raises(MeasureError, match="offset not settled"):
        post.idle(tmp_path, VDD)


def test_idle_pop_is_a_known_ten_period_mean(tmp_path):
    idle_record(tmp_path, lambda n: 0.004 * (n - 8) if 9 <= n <= 18 else 0.0)
    assert post.idle(tmp_path, VDD)["pop_mv"] == pytest.approx(22.0, abs=1e-3)


def test_idle_pop_of_one_large_period_is_a_tenth_of_it(tmp_path):
    idle_record(tmp_path, lambda n: 0.1 if n == 9 else 0.0)
    assert post.idle(tmp_path, VDD)["pop_mv"] == pytest.approx(10.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.03, -0.05), (-0.05, 0.03)])
def test_idle_pop_takes_the_worst_run_in_both_orders(tmp_path, first, second):
    idle_record(tmp_path, lambda n: first if 2 <= n <= 6 else second if 12 <= n <= 16 else 0.0)
    assert post.idle(tmp_path, VDD)["pop_mv"] == pytest.approx(25.0, abs=1e-3)


def test_idle_pop_covers_en_rise_to_the_end_of_settling_only(tmp_path):
    # The periods from 0.5 us and from 25.5 us each straddle one end of the interval.
    idle_record(tmp_path, lambda n: 0.1 if n in (0, 25) else 0.0)
    assert post.idle(tmp_path, VDD)["pop_mv"] == pytest.approx(0.0, abs=1e-3)


def test_idle_pop_with_a_missing_carrier_edge_fails(tmp_path):
    edges = [0.5e-6 + k * 1e-6 for k in range(36) if k != 6]
    clock = edge_pwl(np.repeat(edges, 2) + np.tile([0.0, 0.5e-6], len(edges)), [VDD, 0.0] * len(edges), 0.0, 36e-6, 0.0)
    idle_record(tmp_path, lambda n: 0.0, clock=clock)
    with pytest.raises(MeasureError, match="missing"):
        post.idle(tmp_path, VDD)


def test_idle_without_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.idle(tmp_path, VDD)


# EFFICIENCY

def efficiency_record(path, output, supply_w):
    stop = 36e-6
    outp, outn = aligned_legs(stop, output if callable(output) else lambda n: output)
    ivdd = -1e-3
    ipvdd = -(supply_w - VDD * 1e-3) / VDD
    signals = [outp, outn, clock_pwl(0.0, stop, CARRIER_HZ, CLKC_FIRST), constant(0.0, stop, ivdd),
               constant(0.0, stop, ipvdd), constant(0.0, stop, 0.025), constant(0.0, stop, VDD + 0.02),
               constant(0.0, stop, 0.0), constant(0.0, stop, VDD - 0.003), constant(0.0, stop, 0.0015), *gates(0.0, stop)]
    write(path / "efficiency.txt", *sample_pwl(signals))


def test_efficiency_figures(tmp_path):
    efficiency_record(tmp_path, 0.4, 12.5e-3)
    figures = post.efficiency(tmp_path, VDD)
    assert figures["load_mw"] == pytest.approx(10.0, abs=1e-3)
    assert figures["eta_pct"] == pytest.approx(80.0, abs=0.01)
    assert figures["supply_bounce_v"] == pytest.approx(0.02, abs=1e-6)
    assert figures["vdd_bounce_mv"] == pytest.approx(4.5, abs=1e-3)
    assert figures["device_stress_v"] == pytest.approx(VDD + 0.02, abs=1e-6)


def test_efficiency_windows_start_at_26_us(tmp_path):
    # The periods before 25.5 us carry 3/4 of the output, so only the later windows give 10 mW.
    efficiency_record(tmp_path, lambda n: 0.3 if n < 25 else 0.4, 12.5e-3)
    assert post.efficiency(tmp_path, VDD)["load_mw"] == pytest.approx(10.0, abs=1e-3)


def test_efficiency_load_power_still_moving_fails(tmp_path):
    efficiency_record(tmp_path, lambda n: 0.4 if n < 31 else 0.41, 12.5e-3)
    with pytest.raises(MeasureError, match="load power not settled"):
        post.efficiency(tmp_path, VDD)


def test_efficiency_off_its_load_power_fails(tmp_path):
    efficiency_record(tmp_path, 0.3, 12.5e-3)
    with pytest.raises(MeasureError, match="mW"):
        post.efficiency(tmp_path, VDD)


# EDGE DELAY

def delay_record(path, rise, fall, rise_drift=0.0, vdd_steps=(-0.002, 0.006)):
    """The three DC steps with the given comparator delays (s); rise_drift is added to rise delays after 71 us.

    On-chip VDD departs by vdd_steps[0] before 56 us and by vdd_steps[1] after it, with VSS 1 mV high."""
    start, end = 25e-6, 76e-6
    offsets = {"zero": 0.0, "high": 0.08, "low": -0.08}
    steps = list(post.DC_CASES)

    def case_at(time):
        return steps[min(int(np.searchsorted(post.STEP_ENDS, time)), 2)]

    peaks = np.arange(start - 0.5e-6, end + 1e-6, 0.5e-6)
    knots = np.unique(np.concatenate([peaks, [36e-6, 36.01e-6, 56e-6, 56.01e-6]]))
    triangle = VDD / 2 + np.interp(knots, peaks, np.where(np.round((peaks - 0.5e-6) * 2e6) % 2 == 0, -0.125, 0.125))
    offset = np.interp(knots, [36e-6, 36.01e-6, 56e-6, 56.01e-6],
                       [offsets["zero"], offsets["high"], offsets["high"], offsets["low"]])
    difference = 0.45 * (triangle - VDD / 2) + 0.45 * offset
    ups, downs = measure.crossings(knots, difference, 0.0, +1), measure.crossings(knots, difference, 0.0, -1)
    edges = sorted([(time + rise[case_at(time)] + (rise_drift if time > 71e-6 else 0.0), VDD) for time in ups]
                   + [(time + fall[case_at(time)], 0.0) for time in downs])
    cmp = edge_pwl(*zip(*edges), start, end, VDD if difference[0] > 0 else 0.0)
    signals = [(knots, VDD * 0.58 + difference / 2), (knots, VDD * 0.58 - difference / 2), cmp, (knots, triangle),
               constant(start, end, VDD / 2), clock_pwl(start, end, CARRIER_HZ, 10.5e-6),
               constant(start, end, 0.0), constant(start, end, 0.0), constant(start, end, VDD + 0.02),
               constant(start, end, 0.0), edge_pwl([56e-6], [VDD + vdd_steps[1]], start, end, VDD + vdd_steps[0]),
               constant(start, end, 0.001), *gates(start, end)]
    write(path / "delay.txt", *sample_pwl(signals))


WIDE = {"zero": 3e-9, "high": 4e-9, "low": 2.5e-9}
NARROW = {"zero": 3e-9, "high": 3.2e-9, "low": 3e-9}


@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_delay_spread_takes_the_worse_edge(tmp_path, worse):
    delay_record(tmp_path, WIDE if worse == "rise" else NARROW, NARROW if worse == "rise" else WIDE)
    figures = post.delay(tmp_path, VDD)
    assert figures["spread_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures[f"{worse}_spread_ns"] == pytest.approx(1.5, abs=0.01)
    # The comparator output crosses mid-supply halfway through its 0.1 ns edge.
    assert figures["rise_high_ns"] == pytest.approx((4.0 if worse == "rise" else 3.2) + 0.05, abs=0.01)
    assert figures["fall_low_ns"] == pytest.approx((3.0 if worse == "rise" else 2.5) + 0.05, abs=0.01)
    assert figures["ripple_ratio_zero"] < 0.02
    assert figures["supply_bounce_v"] == pytest.approx(0.02, abs=1e-6)
    assert figures["device_stress_v"] == pytest.approx(VDD + 0.02, abs=1e-6)


@pytest.mark.parametrize("steps, worst", [((-0.002, 0.006), 5.0), ((0.009, -0.002), 8.0)])
def test_delay_vdd_bounce_takes_the_worst_step(tmp_path, steps, worst):
    delay_record(tmp_path, NARROW, NARROW, vdd_steps=steps)
    assert post.delay(tmp_path, VDD)["vdd_bounce_mv"] == pytest.approx(worst, abs=1e-3)


def test_delay_that_still_moves_fails(tmp_path):
    delay_record(tmp_path, WIDE, NARROW, rise_drift=0.5e-9)
    with pytest.raises(MeasureError, match="rise delay at low input"):
        post.delay(tmp_path, VDD)


# TEST COUNT

# TEST rises at 9 us, so the window runs from 9.5 us to 73.5 us.
START, END = 5e-6, 75e-6


def count_record(path, duty, drop, counts=None, late=0.0):
    """Legs of a known duty, and the counter's frame a few CLKT cycles after the window closes.

    late moves the output by that many volts over the window's last 5 us."""
    mean = (2 * duty - 1) * (VDD - 2 * drop)
    outp, outn = pwm_legs(START, END, lambda t: mean + (late if t > 68.5e-6 else 0.0), drop, VDD - drop)
    full = 64e-6 * CLKT_HZ
    counts = counts or (round(duty * full), round((1 - duty) * full))
    first_bit = 73.5e-6 + 4 / CLKT_HZ
    bit_times = first_bit + np.arange(27) / CLKT_HZ
    word = edge_pwl([*bit_times, bit_times[-1] + 1 / CLKT_HZ], [bit * VDD for bit in frame_bits(*counts)] + [0.0],
                    START, END, 0.0)
    signals = [outp, outn, clock_pwl(START, END, CARRIER_HZ, 5.5e-6), edge_pwl([9e-6], [VDD], START, END, 0.0), word,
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


def test_count_output_that_still_moves_fails(tmp_path):
    count_record(tmp_path, 0.6, 0.0, late=2e-3)
    with pytest.raises(MeasureError, match="output"):
        post.count(tmp_path, VDD)


def test_count_without_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.count(tmp_path, VDD)


# TONE

def tone_record(path, amplitude, stop=141e-6, third=0.0):
    omega = 2 * np.pi * 10e3
    outp, outn = natural_legs(stop, lambda t: amplitude(t) * np.sin(omega * t) + third * np.sin(3 * omega * t))
    signals = [outp, outn, clock_pwl(0.0, stop, CARRIER_HZ, CLKC_FIRST),
               constant(0.0, stop, VDD / 2), constant(0.0, stop, VDD / 2)]
    write(path / "tone.txt", *sample_pwl(signals))


def test_settled_tone_gives_its_thd(tmp_path):
    tone_record(tmp_path, lambda t: 0.8, third=0.8e-3)
    figures = post.tone(tmp_path, VDD)
    assert figures["fundamental_v"] == pytest.approx(0.8, rel=1e-3)
    assert figures["thd_db"] == pytest.approx(-60.0, abs=0.1)


def test_tone_that_still_grows_fails(tmp_path):
    tone_record(tmp_path, lambda t: 0.8 * (1 + 0.01 * (t - 41e-6) / 100e-6))
    with pytest.raises(MeasureError, match="fundamental not settled"):
        post.tone(tmp_path, VDD)


def test_short_tone_record_fails(tmp_path):
    tone_record(tmp_path, lambda t: 0.8, stop=120e-6)
    with pytest.raises(MeasureError):
        post.tone(tmp_path, VDD)


def test_garbled_tone_record_fails(tmp_path):
    tone_record(tmp_path, lambda t: 0.8)
    lines = (tmp_path / "tone.txt").read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].rsplit(" ", 1)[0] + " nan"
    (tmp_path / "tone.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.tone(tmp_path, VDD)


# START-UP, RECOVERY AND POP

def startup_record(path, output):
    times = post.STARTUP
    stop = times["end"]
    base, overload = 0.135, 0.675
    outp, outn = aligned_legs(stop, output)
    steps = [times["overload"], times["overload_end"], times["zero_input"]]
    source = (np.array([0, 5e-6, *np.repeat(steps, 2) + np.tile([0, 0.01e-6], 3), stop]),
              np.array([0, base, base, overload, overload, base, base, 0.0, 0.0]))
    spikes = [10e-6, 40e-6, 80e-6]
    pvdd = (np.array([0.0, *np.repeat(spikes, 3) + np.tile([-1e-9, 0.0, 1e-9], 3), stop]),
                    VDD + np.array([0.03, *[0.03, 0.2, 0.03, 0.03, 0.07, 0.03, 0.03, 0.2, 0.03], 0.03]))
    signals = [outp, outn, clock_pwl(0.0, stop, CARRIER_HZ, CLKC_FIRST),
               (source[0], VDD / 2 + source[1] / 2), (source[0], VDD / 2 - source[1] / 2),
               pvdd, constant(0.0, stop, 0.0), *gates(0.0, stop)]
    write(path / "startup.txt", *sample_pwl(signals))


def healthy(n):
    """Output in the carrier period from n + 0.5 us: released after eight periods, overload, EN low pulse."""
    target = 0.27
    if n < 13:
        return 0.0
    if n < 30:
        return target - 0.2 * np.exp(-(n - 13))
    if n < 50:
        return 1.0
    if n < 75:
        return target + (1.0 - target) * np.exp(-(n - 50))
    return 0.0


def test_startup_times(tmp_path):
    startup_record(tmp_path, healthy)
    figures = post.startup(tmp_path, VDD)
    # 1 % of full scale is 9 mV. The last periods outside it start at 16.5 us and 54.5 us.
    assert figures["settle_us"] == pytest.approx(17.5 - 5, abs=1e-3)
    assert figures["recovery_us"] == pytest.approx(55.5 - 50, abs=1e-3)
    assert figures["pop_fall_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["pop_rise_mv"] == pytest.approx(0.0, abs=1e-3)


def test_startup_stress_over_the_overload_only(tmp_path):
    # PVDD spikes 0.07 V at 40 us inside the overload and 0.2 V at 10 us and 80 us outside it.
    startup_record(tmp_path, healthy)
    figures = post.startup(tmp_path, VDD)
    assert figures["supply_bounce_v"] == pytest.approx(0.07, abs=1e-6)
    assert figures["device_stress_v"] == pytest.approx(VDD + 0.07, abs=1e-6)


def test_startup_pops_at_en_falling_and_rising_again(tmp_path):
    # A partial period after EN falls (83.5 us) and a first period after the second release (94.5 us).
    pulses = {83: 0.3, 94: -0.2}
    startup_record(tmp_path, lambda n: pulses.get(n, healthy(n)))
    figures = post.startup(tmp_path, VDD)
    assert figures["pop_fall_mv"] == pytest.approx(30.0, abs=1e-3)
    assert figures["pop_rise_mv"] == pytest.approx(20.0, abs=1e-3)


def test_output_latched_after_overload_fails(tmp_path):
    startup_record(tmp_path, lambda n: healthy(n) if n < 30 else 1.0)
    with pytest.raises(MeasureError, match="twice the input"):
        post.startup(tmp_path, VDD)


def test_bridge_that_never_starts_fails(tmp_path):
    startup_record(tmp_path, lambda n: -2 * VDD)
    with pytest.raises(MeasureError):
        post.startup(tmp_path, VDD)


def test_startup_without_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.startup(tmp_path, VDD)
