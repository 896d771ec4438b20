import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from varpwm import model
from varpwm.measure import MeasureError
from varpwm.model import ModelError

NOMINAL = json.loads((Path(__file__).parent / "cases" / "coefficients_nominal.json").read_text())


def nominal():
    return copy.deepcopy(NOMINAL)


def ideal():
    """Nominal with ideal OTAs and one delay for every edge and common mode."""
    coefficients = nominal()
    for name in ("int1", "int2"):
        coefficients[name]["gain"] = 1e12
        coefficients[name]["gbw_hz"] = 1e15
    coefficients["comparator"]["delay"] = [[0.45e-3, 0.0, 4.2, 4.2]]
    return coefficients


# THD+N

def synthetic(components, periods=2):
    """A record at 128 steps a 1 MHz carrier period with a 1 kHz tone, one period on either side
    of the window, and a voltage made of (peak, frequency) sines."""
    step = 1 / 128e6
    period_steps = 128000
    count = (periods + 2) * period_steps
    t = (np.arange(count) + 0.5) * step
    voltage = sum(peak * np.sin(2 * np.pi * frequency * t + 0.3 * n) for n, (peak, frequency) in enumerate(components))
    return model.Record(voltage, step, 1e3, 0.45, period_steps, periods, 64, 1e6)


def test_thd_n_counts_harmonics_and_noise_in_band_only():
    tone, third, rest = 0.9, 0.9e-3, 0.45e-3
    in_band = [(tone, 1e3), (third, 3e3)] + [(rest, f) for f in (1.5e3, 4.5e3, 7.5e3, 12.5e3)]
    # DC, a tone above the band, and a carrier off the bin grid that a plain window would leak
    outside = [(0.05, 0.0), (0.1, 25e3), (1.0, 1.0003e6)]
    record = synthetic(in_band + outside)
    record.voltage = record.voltage + 0.05
    expected = 10 * math.log10((third ** 2 + 4 * rest ** 2) / tone ** 2)
    assert expected == pytest.approx(-56.99, abs=0.01)
    assert model.thd_n_db(record) == pytest.approx(expected, abs=0.01)
    assert model.thd_db(record) == pytest.approx(-60.0, abs=0.01)
    assert model.noise_uvrms(record) == pytest.approx(1e6 * math.sqrt(4 * rest ** 2 / 2) / 2, rel=1e-3)


def test_gain_keeps_the_sign():
    record = synthetic([(-0.9, 1e3)])
    assert model.gain(record) == pytest.approx(-2.0, rel=1e-6)


def test_short_record_raises():
    record = synthetic([(0.9, 1e3)])
    record.voltage = record.voltage[:3 * 128000]
    with pytest.raises(MeasureError, match="too short"):
        model.thd_n_db(record)


def test_garbled_waveform_raises():
    record = synthetic([(0.9, 1e3)])
    record.voltage[1000] = np.nan
    with pytest.raises(MeasureError):
        model.thd_n_db(record)


# LOOP PHASE MARGIN

def test_loop_pm_matches_the_ideal_loop():
    """Ideal integrators, no delay and no switch resistance leave
    L(s) = K w_f (1 + s Rz C2) / (s^2 Rf C1 R2 C2), where at 50 % duty int2's integrating part adds
    w_f PVDD T^2 / (12 Rf C1 R2 C2) to the carrier's w_c A in K = 2 PVDD / (...)."""
    coefficients = ideal()
    coefficients["comparator"]["delay"] = [[0.45e-3, 0.0, 0.0, 0.0]]
    coefficients["bridge"].update(dead_time_ns=0.0, edge_ns=0.0, r_high_ohm=0.0, r_low_ohm=0.0)
    pvdd, period, w_filter = 1.2, 1e-6, 0.2
    integrators = 80e3 * 20e-12 * 400e3 * 24e-12
    zero = 200e3 * 24e-12
    gain = 2 * pvdd / (0.45 * 0.5 + w_filter * pvdd * period ** 2 / (12 * integrators))
    a = gain * w_filter / integrators
    omega = math.sqrt((a ** 2 * zero ** 2 + math.sqrt(a ** 4 * zero ** 4 + 4 * a ** 2)) / 2)
    margin, unity = model.loop_pm(coefficients)
    assert unity == pytest.approx(omega / (2 * math.pi), rel=1e-4)
    assert margin == pytest.approx(math.degrees(math.atan(omega * zero)), abs=0.01)


def test_loop_pm_nominal_and_without_the_zero():
    margin, unity = model.loop_pm(nominal())
    assert margin > 45 and 90e3 < unity < 110e3
    coefficients = nominal()
    coefficients["int2"]["r_zero"] = 0.0
    assert model.loop_pm(coefficients)[0] < 45


def test_loop_gain_is_positive_at_low_frequency():
    low = model.loop_gain(nominal(), [0.01])[0]
    assert low.real > 1e6 and abs(low.imag) < 0.01 * low.real


# COEFFICIENTS

@pytest.mark.parametrize("change", [
    lambda c: c.pop("pvdd"),
    lambda c: c["int1"].pop("gbw_hz"),
    lambda c: c.pop("load"),
    lambda c: c["int2"].update(c=float("nan")),
    lambda c: c["bridge"].update(dead_time_ns=float("inf")),
    lambda c: c["carrier"].update(amplitude_v="0.5"),
    lambda c: c["sum"].update(w_filter=None),
    lambda c: c["int2"].update(r_zero=-1.0),
    lambda c: c["comparator"].update(delay=c["comparator"]["delay"][:-1]),
    lambda c: c["comparator"].update(delay=[[0.45e-3, 0.0, 4.2]]),
    lambda c: c["comparator"].update(delay=[[row[0] * 1e3] + row[1:] for row in c["comparator"]["delay"]]),
    lambda c: c["noise"].update(density_v=c["noise"]["density_v"][:-1]),
    lambda c: c["noise"].update(frequency_hz=[]),
])
def test_missing_or_garbled_coefficient_raises(change):
    coefficients = nominal()
    change(coefficients)
    with pytest.raises(ModelError):
        model.check(coefficients)
    with pytest.raises(ModelError):
        model.run(coefficients, simulator="nokit")


def test_delay_too_short_for_the_step_raises():
    coefficients = nominal()
    coefficients["comparator"]["delay"] = [[0.45e-3, 0.0, 0.0, 0.0]]
    coefficients["bridge"]["dead_time_ns"] = 0.0
    with pytest.raises(ModelError, match="steps a carrier period"):
        model.run(coefficients)


def test_unknown_simulator_raises():
    with pytest.raises(ModelError, match="nokit"):
        model.build("nokit")


# RECORDS

def write(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


@pytest.mark.parametrize("lines", [
    ["1.0", "2.0"],
    ["1.0", "2.0", "end 2"],
    ["1.0", "2.0", "3.0", "end 2"],
    ["1.0", "2.O", "3.0", "end 3"],
    ["1.0", "nan", "3.0", "end 3"],
    ["1.0", "2.0 4.0", "3.0", "end 3"],
    [],
])
def test_missing_or_garbled_record_raises(tmp_path, lines):
    with pytest.raises(ModelError):
        model.read_record(write(tmp_path / "record.txt", lines), 3)


def test_absent_record_raises(tmp_path):
    with pytest.raises(ModelError):
        model.read_record(tmp_path / "record.txt", 3)


def test_record_reads_back(tmp_path):
    voltage = model.read_record(write(tmp_path / "record.txt", ["1.0", "-2.5e-1", "3.0", "end 3"]), 3)
    assert voltage.tolist() == [1.0, -0.25, 3.0]


# NOISE

def test_noise_follows_the_density():
    flat = model.check(nominal())
    interval = 0.25e-6
    samples = model.noise_samples(flat, 4000000, interval, 1)
    spectrum = np.abs(np.fft.rfft(samples)) ** 2 * 2 * interval / len(samples)
    frequency = np.fft.rfftfreq(len(samples), interval)
    for f, density in zip(flat["noise.frequency_hz"][3:], flat["noise.density_v"][3:]):
        near = (frequency > 0.8 * f) & (frequency < 1.25 * f)
        assert math.sqrt(np.mean(spectrum[near])) == pytest.approx(density, rel=0.15)
    band = (frequency >= 20) & (frequency <= 20e3)
    assert math.sqrt(np.sum(spectrum[band]) * frequency[1]) == pytest.approx(9.04e-6, rel=0.03)
    assert np.array_equal(samples[:1000], model.noise_samples(flat, 4000000, interval, 1)[:1000])


# MODEL RUNS

def test_model_gain_is_plus_two():
    record = model.run(nominal(), tone_hz=10e3, settle_s=0.1e-3, measure_s=0.2e-3)
    assert model.gain(record) == pytest.approx(80e3 / 40.1e3, rel=2e-3)
    assert model.thd_n_db(record) < -70


def test_ideal_model_is_far_below_100_db():
    record = model.run(ideal(), settle_s=0.2e-3, measure_s=1e-3, noise=False)
    assert model.thd_db(record) < -110


# CLOSED LOOP

def test_settling_time_of_an_exponential():
    time = np.linspace(0.0, 20.0, 20001)
    response = 1.0 - np.exp(-time / 2.0)
    assert model.settling_time(time, response, 1.0, 0.01) == pytest.approx(2.0 * math.log(100), abs=1e-3)
    assert math.isnan(model.settling_time(time[:5000], response[:5000], 1.0, 0.01))


def test_closed_loop_without_feedforward_matches_the_ideal_loop():
    """With the ideal loop of test_loop_pm_matches_the_ideal_loop and no feedforward, the output is
    Rf/Rin times L/(1 + L), with L = a (1 + s Rz C2) / s^2."""
    coefficients = ideal()
    coefficients["comparator"]["delay"] = [[0.45e-3, 0.0, 0.0, 0.0]]
    coefficients["bridge"].update(dead_time_ns=0.0, edge_ns=0.0, r_high_ohm=0.0, r_low_ohm=0.0)
    coefficients["sum"]["w_input"] = 0.0
    pvdd, period, w_filter = 1.2, 1e-6, 0.2
    integrators = 80e3 * 20e-12 * 400e3 * 24e-12
    zero = 200e3 * 24e-12
    a = 2 * pvdd / (0.45 * 0.5 + w_filter * pvdd * period ** 2 / (12 * integrators)) * w_filter / integrators
    ratio = 80e3 / 40.1e3
    expected = signal.lti([ratio * a * zero * 1e-6, ratio * a * 1e-12], [1.0, a * zero * 1e-6, a * 1e-12])
    time = np.linspace(0.0, 40.0, 8001)
    _, wanted = signal.step(expected, T=time)
    _, found = signal.step(model.closed_loop(coefficients), T=time)
    assert np.max(np.abs(found - wanted)) < 1e-3 * ratio
    step, band = 0.135, 0.009
    assert model.step_settling_us(coefficients, step, band) == pytest.approx(
        model.settling_time(time, step * wanted, step * ratio, band), abs=0.02)


def test_closed_loop_gain_is_rf_over_rin():
    system = model.closed_loop(nominal())
    assert system.num[-1] / system.den[-1] == pytest.approx(80e3 / 40.1e3, rel=2e-3)
    assert np.all(system.poles.real < 0)
