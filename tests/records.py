"""Synthetic ngspice records with known answers, written in the wrdata layout that the benches use."""

import numpy as np
from scipy.optimize import brentq

VDD = 1.2
CARRIER_HZ = 1e6
CLKT_HZ = 32.768e6
CLKC_FIRST = 0.5e-6                # first rising CLKC edge, as in board.inc
ALIGNED = CLKC_FIRST + 1e-9        # leg phase that puts each PWM period on one CLKC period


def write(path, t, columns):
    data = np.empty((len(t), 2 * len(columns)))
    for n, values in enumerate(columns):
        data[:, 2 * n], data[:, 2 * n + 1] = t, values
    np.savetxt(path, data)


def square(t, duty, period=1 / CARRIER_HZ, delay=0.0, low=0.0, high=VDD):
    phase = ((t - delay) / period) % 1.0
    return np.where(phase < duty, high, low)


def clock(t, hz, start=0.0):
    return np.where(t >= start, square(t, 0.5, 1 / hz, start), 0.0)


def frame_bits(count_p, count_n):
    counts = [int(bit) for bit in f"{count_p:012b}{count_n:012b}"]
    return [1, *counts, sum(counts) % 2, 1]


def tword(t, bits, first_edge):
    """TWORD holding each bit for one CLKT cycle from first_edge on."""
    index = np.floor((t - first_edge) * CLKT_HZ).astype(int)
    inside = (index >= 0) & (index < len(bits))
    values = np.zeros_like(t)
    values[inside] = np.asarray(bits)[index[inside]] * VDD
    return values


def sample_pwl(signals):
    """Columns on the union of the breakpoints of piecewise-linear signals given as (times, values)."""
    t = np.unique(np.concatenate([times for times, _ in signals]))
    return t, [np.interp(t, times, values) for times, values in signals]


def edge_pwl(times, levels, start, stop, initial, edge=0.1e-9):
    """A logic waveform that takes levels[n] at times[n], with short linear edges."""
    bp_t, bp_v, level = [start], [initial], initial
    for time, new in zip(times, levels):
        if new != level and start < time < stop - edge:
            bp_t += [time, time + edge]
            bp_v += [level, new]
            level = new
    bp_t.append(stop)
    bp_v.append(level)
    return np.array(bp_t), np.array(bp_v)


def pwm_legs(start, stop, mean_output, low=0.0, high=VDD, phase=0.2e-6):
    """OUTP and OUTN of an AD bridge whose per-period mean difference follows mean_output(t)."""
    times, levels = [], []
    for period_start in np.arange(start, stop, 1 / CARRIER_HZ):
        duty = np.clip(0.5 + mean_output(period_start) / (2 * (high - low)), 0, 1)
        rise = period_start + phase
        times += [rise, rise + duty / CARRIER_HZ]
        levels += [high, low]
    outp = edge_pwl(times, levels, start, stop, low)
    outn = edge_pwl(times, [high + low - level for level in levels], start, stop, high)
    return outp, outn


def clock_pwl(start, stop, hz, first_edge):
    edges = np.arange(first_edge, stop, 0.5 / hz)
    return edge_pwl(edges, [VDD if n % 2 == 0 else 0.0 for n in range(len(edges))], start, stop, 0.0)


def constant(start, stop, value):
    return np.array([start, stop]), np.array([value, value])


def gates(start, stop):
    return [constant(start, stop, 0.3)] * 8


def aligned_legs(stop, output):
    """Leg pair from zero to stop whose mean over the CLKC period from n + 0.5 us to n + 1.5 us is output(n)."""
    return pwm_legs(0.0, stop, lambda start: output(int(round(start * CARRIER_HZ))), phase=ALIGNED)


def natural_legs(stop, reference):
    """AD leg pair that compares reference(t) with a +-VDD triangle whose valleys lie on the CLKC rising edges."""
    def triangle(t):
        return VDD * (4 * abs(((t - CLKC_FIRST) * CARRIER_HZ + 0.5) % 1.0 - 0.5) - 1)

    # Half periods from a peak to a valley (OUTP rises) and from a valley to a peak (OUTP falls)
    half = 0.5 / CARRIER_HZ
    times, levels = [], []
    for k in range(int(round(stop / half))):
        start = CLKC_FIRST - half + k * half
        if start >= 0 and start + half <= stop * (1 + 1e-12):
            times.append(brentq(lambda t: reference(t) - triangle(t), start, start + half, xtol=1e-15))
            levels.append(VDD if k % 2 == 0 else 0.0)
    outp = edge_pwl(times, levels, 0.0, stop, VDD if reference(0.0) > triangle(0.0) else 0.0)
    outn = edge_pwl(times, [VDD - level for level in levels], 0.0, stop, VDD - outp[1][0])
    return outp, outn
