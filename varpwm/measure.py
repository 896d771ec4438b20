"""Measurements on ngspice transients of varpwm: crossings, period means, edge delays, spectra and the TWORD frame."""

import dataclasses

import numpy as np
from scipy.integrate import cumulative_trapezoid

FULL_SCALE_V = 0.45                # differential input, peak
GAIN = 2.0
FRAME_BITS = 27
COUNT_BITS = 12


class MeasureError(ValueError):
    """The record can't give the figure: it is missing, garbled, too short or not settled."""


# RECORDS

def read_wrdata(path, names):
    """ngspice wrdata columns (time, value) for each vector, as {name: (t, v)}."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, not {2 * len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not a number")
    return {name: (data[:, 2 * n], data[:, 2 * n + 1]) for n, name in enumerate(names)}


def _check(t, v):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("a waveform needs matching time and value arrays of two points or more")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards in the record")
    return t, v


def crossings(t, v, level, direction=+1):
    """Interpolated times where v crosses level upwards (+1) or downwards (-1)."""
    t, v = _check(t, v)
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1]] if direction > 0 else index[~above[index + 1]]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def interval_means(t, v, edges):
    """Mean of v between each pair of successive edge times, by trapezoidal integration."""
    t, v = _check(t, v)
    edges = np.asarray(edges, float)
    if len(edges) < 2 or edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError("the intervals need two edges or more inside the record")
    area = cumulative_trapezoid(v, t, initial=0.0)
    at_edges = np.interp(edges, t, area)
    return np.diff(at_edges) / np.diff(edges)


def window_mean(t, v, start, stop):
    return float(interval_means(t, v, [start, stop])[0])


def pop(t, v, edges, periods=10):
    """Largest absolute mean of v over any run of successive periods between edges, sliding one period at a time."""
    edges = np.asarray(edges, float)
    if len(edges) < periods + 1:
        raise MeasureError(f"{len(edges) - 1} carrier periods in the interval, fewer than {periods}")
    spacing = np.diff(edges)
    if np.any(spacing > 1.5 * np.median(spacing)):
        raise MeasureError(f"a carrier edge is missing near {edges[np.argmax(spacing)] * 1e6:.2f} us")
    means = interval_means(t, v, edges)
    sums = np.concatenate([[0.0], np.cumsum(means * spacing)])
    runs = (sums[periods:] - sums[:-periods]) / (edges[periods:] - edges[:-periods])
    return float(np.max(np.abs(runs)))


def high_fraction(t, v, level, start, stop):
    """Share of [start, stop] during which v is above level, from interpolated crossings."""
    t, v = _check(t, v)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError("the window lies outside the record")
    inside = (t > start) & (t < stop)
    grid_t = np.concatenate([[start], t[inside], [stop]])
    grid_v = np.interp(grid_t, t, v)
    up, down = crossings(grid_t, grid_v, level, +1), crossings(grid_t, grid_v, level, -1)
    marks = sorted([(time, +1) for time in up] + [(time, -1) for time in down])
    high, state, last = 0.0, grid_v[0] > level, start
    for time, step in marks:
        if state:
            high += time - last
        state, last = step > 0, time
    if state:
        high += stop - last
    return high / (stop - start)


def settled(first, second, tolerance, what):
    """Raise unless the two window figures agree within tolerance."""
    if not (np.isfinite(first) and np.isfinite(second)):
        raise MeasureError(f"{what}: a window figure is not a number")
    if abs(first - second) > tolerance:
        raise MeasureError(f"{what} not settled: {first:.6g} then {second:.6g}, more than {tolerance:.3g} apart")


# EDGE DELAYS

def edge_delays(t_in, v_in, t_out, v_out, out_level, direction, window=(None, None), longest=50e-9):
    """Delay from each crossing of v_in through zero to the next crossing of v_out through out_level, same direction."""
    starts = crossings(t_in, v_in, 0.0, direction)
    ends = crossings(t_out, v_out, out_level, direction)
    low, high = window
    starts = starts[(starts >= (low if low is not None else -np.inf)) & (starts <= (high if high is not None else np.inf))]
    delays = []
    for start in starts:
        after = ends[ends > start]
        if len(after) == 0 or after[0] - start > longest:
            raise MeasureError(f"no output edge within {longest * 1e9:.0f} ns of the input crossing at {start * 1e6:.3f} us")
        delays.append(after[0] - start)
    if not delays:
        raise MeasureError("no input crossing in the window")
    return np.array(delays)


def spread(values):
    """Largest minus smallest of the given figures."""
    values = np.asarray(list(values), float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("a spread needs two finite figures or more")
    return float(values.max() - values.min())


# SPECTRA

@dataclasses.dataclass
class Spectrum:
    fundamental: float             # peak amplitude, V
    thd_db: float
    thd_n_db: float


def tone_spectrum(t, v, frequency, start, periods, harmonics=9, band=20e3, points_per_period=2048):
    """THD (harmonics 2 to harmonics) and THD+N (to band) of v over a coherent window of whole tone periods."""
    t, v = _check(t, v)
    stop = start + periods / frequency
    if start < t[0] or stop > t[-1] * (1 + 1e-9):
        raise MeasureError("the tone window lies outside the record")
    count = periods * points_per_period
    edges = np.minimum(start + np.arange(count + 1) / count * (stop - start), t[-1])
    samples = interval_means(t, v, edges)  # box averages, so the PWM edges are not aliased
    spectrum = np.abs(np.fft.rfft(samples)) / count * 2
    bins = np.arange(len(spectrum)) / (stop - start)
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasureError("no fundamental in the record")
    orders = [periods * k for k in range(2, harmonics + 1) if periods * k < len(spectrum)]
    distortion = np.sqrt(np.sum(spectrum[orders] ** 2))
    in_band = (bins > 0) & (bins <= band)
    in_band[periods] = False
    residue = np.sqrt(np.sum(spectrum[in_band] ** 2))
    return Spectrum(float(fundamental), 20 * np.log10(max(distortion, 1e-30) / fundamental),
                    20 * np.log10(max(residue, 1e-30) / fundamental))


@dataclasses.dataclass
class ToneFit:
    amplitude: float               # peak, V
    phase: float                   # rad, of sin(2 pi f t + phase) with t from the record's zero
    offset: float                  # V
    terms: tuple = ()              # sine and cosine weights of every order, then the offset


def _interval_basis(edges, frequency, harmonics):
    """Interval means of sin and cos of each order and of one, so the samples and the basis see the same averaging."""
    start, stop = edges[:-1], edges[1:]
    columns = []
    for order in range(1, harmonics + 1):
        omega = 2 * np.pi * frequency * order
        width = omega * (stop - start)
        columns += [(np.cos(omega * start) - np.cos(omega * stop)) / width,
                    (np.sin(omega * stop) - np.sin(omega * start)) / width]
    return np.column_stack([*columns, np.ones_like(start)])


def _tone_samples(t, v, edges):
    samples = interval_means(t, v, edges)
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the record holds a value that is not a number")
    return samples


def fit_tone(t, v, frequency, edges, harmonics=1):
    """Least-squares offset and sine at a known frequency, fitted to the means of v between successive edges.

    Harmonics 2 to harmonics are fitted alongside, so that a steady distortion does not leak into a
    fundamental fitted over part of a tone period.
    """
    edges = np.asarray(edges, float)
    if len(edges) < 2 * harmonics + 3 or edges[-1] - edges[0] < 0.25 / frequency:
        raise MeasureError("a tone fit needs more intervals than terms, over a quarter of the tone period or more")
    samples = _tone_samples(t, v, edges)
    solution, *_ = np.linalg.lstsq(_interval_basis(edges, frequency, harmonics), samples, rcond=None)
    a, b, offset = solution[0], solution[1], solution[-1]
    return ToneFit(float(np.hypot(a, b)), float(np.arctan2(b, a)), float(offset), tuple(float(x) for x in solution))


def fit_amplitude(t, v, frequency, edges, whole):
    """Fundamental amplitude over part of a window, with the phase, harmonics and offset of the fit
    over the whole window held. Over a quarter of the tone period a free offset and phase trade
    against the amplitude, so only the amplitude is fitted here."""
    edges = np.asarray(edges, float)
    if len(edges) < 3 or not whole.terms:
        raise MeasureError("an amplitude fit needs two intervals or more and a whole-window fit")
    samples = _tone_samples(t, v, edges)
    basis = _interval_basis(edges, frequency, (len(whole.terms) - 1) // 2)
    shape = basis[:, :2] @ np.asarray(whole.terms[:2]) / whole.amplitude
    rest = basis[:, 2:] @ np.asarray(whole.terms[2:])
    return float(shape @ (samples - rest) / (shape @ shape))


def half_amplitudes(t, v, frequency, edges):
    """Fundamental amplitude over each half of a window, split at its middle edge, with the phase
    and offset of a plain sine over the whole window held. Harmonics fitted over part of a tone
    period would take up a moving amplitude too, so the halves are compared against the plain sine."""
    edges = np.asarray(edges, float)
    middle = (len(edges) - 1) // 2
    plain = fit_tone(t, v, frequency, edges)
    return [fit_amplitude(t, v, frequency, part, plain) for part in (edges[:middle + 1], edges[middle:])]


# TEST WORD

@dataclasses.dataclass
class Frame:
    start: float                   # time of the start bit, s
    count_p: int
    count_n: int


def sample_word(t_word, v_word, level, bit_period, after):
    """TWORD sampled mid-bit from its first rise after the given time to the end of the record."""
    t_word, v_word = _check(t_word, v_word)
    rises = crossings(t_word, v_word, level, +1)
    rises = rises[rises > after]
    if len(rises) == 0:
        raise MeasureError(f"TWORD never rises after {after * 1e6:.3f} us")
    times = np.arange(rises[0] + bit_period / 2, t_word[-1], bit_period)
    return times, (np.interp(times, t_word, v_word) > level).astype(int)


def decode_frames(times, bits):
    """Frames of start 1, two 12-bit counts MSB first, even parity and stop 1, from sampled bits."""
    bits = list(map(int, bits))
    if any(bit not in (0, 1) for bit in bits) or len(times) != len(bits):
        raise MeasureError("the bit stream holds values other than 0 and 1")
    frames, index = [], 0
    while index < len(bits):
        if bits[index] == 0:
            index += 1
            continue
        word = bits[index:index + FRAME_BITS]
        if len(word) < FRAME_BITS:
            raise MeasureError(f"a frame starting at {times[index] * 1e6:.3f} us is cut after {len(word)} bits")
        count_p = int("".join(map(str, word[1:1 + COUNT_BITS])), 2)
        count_n = int("".join(map(str, word[1 + COUNT_BITS:1 + 2 * COUNT_BITS])), 2)
        if sum(word[1:1 + 2 * COUNT_BITS]) % 2 != word[-2]:
            raise MeasureError(f"the frame at {times[index] * 1e6:.3f} us fails its parity")
        if word[-1] != 1:
            raise MeasureError(f"the frame at {times[index] * 1e6:.3f} us has no stop bit")
        frames.append(Frame(float(times[index]), count_p, count_n))
        index += FRAME_BITS
    if not frames:
        raise MeasureError("no frame in the record")
    return frames


# DC TRANSFER

def transfer_error_pct(mean_output_v, input_v):
    """Error of the mean differential leg voltage against twice the input, in % of full-scale output."""
    return 100 * abs(mean_output_v - GAIN * input_v) / (GAIN * FULL_SCALE_V)
