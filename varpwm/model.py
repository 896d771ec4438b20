import argparse
import dataclasses
import hashlib
import io
import json
import math
import numbers
import os
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy import optimize, signal

from .measure import FULL_SCALE_V, MeasureError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model_pkg.sv", "carrier.sv", "pwm_core.sv", "bridge.sv", "receiver.sv", "integrator.sv", "varpwm_model.sv"]
TOP = "varpwm_model"
SIMULATOR = "verilator"            # about 30 times faster a step than Icarus, and its build is kept

TONE_HZ = 1e3
LEVEL_DBFS = -3.0
SETTLE_S = 1e-3
MEASURE_S = 20e-3                  # 50 Hz bins, so the flicker noise is counted down to 25 Hz
BAND_HZ = (20.0, 20e3)
NOISE_SEED = 20240601
MIN_STEPS = 128                    # steps a carrier period
MAX_STEPS = 2048
NOISE_SHARE = 4                    # noise samples a carrier period
DELAY_AXIS = 8                     # largest delay table on each axis, as in pwm_core.sv
SLOPE_RANGE = (1e-5, 1e-2)         # V/ns, a sanity bound on the delay table's slope axis
EDGE_SHARE = 0.8                   # bridge.edge_ns runs from 10 % to 90 % of a linear ramp

HARMONICS = 8192                   # carrier harmonics in the loop filter ripple
SLOPE_SPAN = 0.01                  # share of a period over which the ripple slope ahead of a crossing is taken
DUTY_STEP = 1e-3

# Lowpass ahead of the spectrum. Carrier energy off the tone's bin grid would otherwise leak into the band.
PASS_HZ = 40e3
STOP_SHARE = 0.4                   # of the carrier frequency
STOP_DB = 160.0

REQUIRED = {
    "int1": ("r_in", "r_fb", "c", "gain", "gbw_hz", "clamp_v"),
    "int2": ("r_in", "r_zero", "c", "gain", "gbw_hz", "clamp_v"),
    "sum": ("w_carrier", "w_input", "w_filter"),
    "carrier": ("frequency_hz", "amplitude_v", "offset_v"),
    "comparator": ("offset_v", "delay"),
    "bridge": ("dead_time_ns", "r_high_ohm", "r_low_ohm", "edge_ns"),
    "load": ("r_ohm", "l_h"),
    "noise": ("frequency_hz", "density_v"),
}
SCALARS = ("vdd", "pvdd", "source_ohm")
TABLES = {"comparator.delay", "noise.frequency_hz", "noise.density_v"}
# Offsets and weights may take either sign. The zero resistor may be zero, as it is with the zero
# bypassed, and so may the dead time, the edge and the switch and source resistances.
POSITIVE = {"vdd", "pvdd", "int1.r_in", "int1.r_fb", "int1.c", "int1.gain", "int1.gbw_hz", "int1.clamp_v",
            "int2.r_in", "int2.c", "int2.gain", "int2.gbw_hz", "int2.clamp_v", "carrier.frequency_hz",
            "carrier.amplitude_v", "load.r_ohm", "load.l_h"}
NOT_NEGATIVE = {"int2.r_zero", "bridge.dead_time_ns", "bridge.r_high_ohm", "bridge.r_low_ohm", "bridge.edge_ns",
                "source_ohm"}


class ModelError(MeasureError):
    """The model gives no figure: a coefficient, the build, the run or its record failed."""


# COEFFICIENTS

def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ModelError(f"coefficient {name} is {value!r}, not a finite number")
    return float(value)


def _sequence(value, name):
    if isinstance(value, (str, bytes, dict)) or not hasattr(value, "__len__") or len(value) == 0:
        raise ModelError(f"coefficient {name} is {value!r}, not a list")
    return list(value)


@dataclasses.dataclass
class DelayTable:
    slopes: np.ndarray             # V/ns of cp - cn
    modes: np.ndarray              # V of common-mode offset
    rise_ns: np.ndarray            # [slope, mode]
    fall_ns: np.ndarray

    def delay_ns(self, slope, mode=0.0):
        """Mean of rise and fall, bilinear and held at the table's edges as in pwm_core.sv."""
        points = []
        for table in (self.rise_ns, self.fall_ns):
            along = [np.interp(mode, self.modes, row) for row in table]
            points.append(np.interp(slope, self.slopes, along))
        return 0.5 * sum(points)


def delay_table(rows):
    """The comparator rows [slope, mode, rise, fall] as a full grid."""
    values = []
    for n, row in enumerate(_sequence(rows, "comparator.delay")):
        row = _sequence(row, f"comparator.delay[{n}]")
        if len(row) != 4:
            raise ModelError(f"comparator.delay[{n}] is {row!r}, not [slope, mode, rise, fall]")
        values.append([_number(value, f"comparator.delay[{n}]") for value in row])
    values = np.array(values)
    slopes, modes = np.unique(values[:, 0]), np.unique(values[:, 1])
    if len(slopes) > DELAY_AXIS or len(modes) > DELAY_AXIS:
        raise ModelError(f"comparator.delay has more than {DELAY_AXIS} slopes or modes")
    if len(values) != len(slopes) * len(modes):
        raise ModelError("comparator.delay is not a full grid of slopes and common modes")
    if np.any(values[:, 2:] < 0):
        raise ModelError("comparator.delay holds a negative delay")
    if slopes[0] < SLOPE_RANGE[0] or slopes[-1] > SLOPE_RANGE[1]:
        raise ModelError(f"comparator.delay slopes run from {slopes[0]:g} to {slopes[-1]:g}, which is not V/ns "
                         f"(0.3 mV/ns is 3e-4)")
    rise, fall = np.full((2, len(slopes), len(modes)), np.nan)
    for slope, mode, up, down in values:
        i, j = np.searchsorted(slopes, slope), np.searchsorted(modes, mode)
        rise[i, j], fall[i, j] = up, down
    if np.any(np.isnan(rise)):
        raise ModelError("comparator.delay repeats a grid point and misses another")
    return DelayTable(slopes, modes, rise, fall)


def check(coefficients):
    """A flat {block.name: value} copy of the coefficients, or ModelError for a missing or unusable entry."""
    if not isinstance(coefficients, dict):
        raise ModelError("the coefficients are not a dictionary")
    flat = {}
    for name in SCALARS:
        if name not in coefficients:
            raise ModelError(f"coefficient {name} is missing")
        flat[name] = _number(coefficients[name], name)
    for block, names in REQUIRED.items():
        entries = coefficients.get(block)
        if not isinstance(entries, dict):
            raise ModelError(f"coefficient block {block} is missing")
        for name in names:
            if name not in entries:
                raise ModelError(f"coefficient {block}.{name} is missing")
            if f"{block}.{name}" not in TABLES:
                flat[f"{block}.{name}"] = _number(entries[name], f"{block}.{name}")
    for name, value in flat.items():
        if name in POSITIVE and value <= 0 or name in NOT_NEGATIVE and value < 0:
            raise ModelError(f"coefficient {name} is {value:g}, out of its range")

    flat["comparator.delay"] = delay_table(coefficients["comparator"]["delay"])

    noise = coefficients["noise"]
    frequency = [_number(value, "noise.frequency_hz") for value in _sequence(noise["frequency_hz"], "noise.frequency_hz")]
    density = [_number(value, "noise.density_v") for value in _sequence(noise["density_v"], "noise.density_v")]
    frequency, density = np.array(frequency), np.array(density)
    if len(frequency) != len(density):
        raise ModelError("noise.frequency_hz and noise.density_v differ in length")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ModelError("noise.frequency_hz must rise from above zero and noise.density_v can't be negative")
    flat["noise.frequency_hz"], flat["noise.density_v"] = frequency, density
    return flat


def steps_per_period(flat):
    """Steps a carrier period, a multiple of 8 and at least MIN_STEPS.

    The bridge takes an edge in the step after the crossing that caused it, so a step may be no
    longer than the shortest comparator delay plus the dead time."""
    table = flat["comparator.delay"]
    shortest = 1e-9 * (min(table.rise_ns.min(), table.fall_ns.min()) + flat["bridge.dead_time_ns"])
    period = 1.0 / flat["carrier.frequency_hz"]
    if shortest * MAX_STEPS <= period:
        raise ModelError(f"comparator delay plus dead time of {shortest * 1e9:.3g} ns needs more than "
                         f"{MAX_STEPS} steps a carrier period")
    return max(MIN_STEPS, 8 * math.ceil(period / (8 * 0.999 * shortest)))


# NOISE

def noise_samples(flat, count, interval_s, seed):
    """Seeded samples whose one-sided density follows the table, log-log between its points and
    held beyond them, with no DC."""
    rng = np.random.default_rng(seed)
    length = count + count % 2
    frequency = np.fft.rfftfreq(length, interval_s)
    table_f, table_d = flat["noise.frequency_hz"], flat["noise.density_v"]
    if len(table_f) == 1 or np.any(table_d <= 0):
        density = np.interp(frequency, table_f, table_d)
    else:
        density = np.exp(np.interp(np.log(np.maximum(frequency, table_f[0])), np.log(table_f), np.log(table_d)))
    shaped = np.fft.rfft(rng.standard_normal(length)) * density * math.sqrt(0.5 / interval_s)
    shaped[0] = 0.0
    return np.fft.irfft(shaped, length)[:count]


# BUILD

def build(simulator=SIMULATOR, cache=None):
    """The Verilator executable or Icarus image as (simulator, path), built once for each state of the sources."""
    sources = [ROOT / "model" / name for name in SOURCES]
    if simulator == "verilator":
        name = "model"
        command = ["verilator", "--binary", "--timing", "-O3", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                   "--top-module", TOP, "-j", "2", "-CFLAGS", "-O2"]
    elif simulator == "icarus":
        name = "model.vvp"
        command = ["iverilog", "-g2012", "-s", TOP]
    else:
        raise ModelError(f"no simulator named {simulator}")
    digest = hashlib.sha256(" ".join(command).encode())
    for path in sources:
        try:
            digest.update(path.read_bytes())
        except OSError as error:
            raise ModelError(f"model source missing: {error}") from None
    cache = Path(cache) if cache else ROOT / "build" / "model"
    folder = cache / f"{simulator}-{digest.hexdigest()[:16]}"
    if (folder / name).exists():
        return simulator, folder / name

    # Built aside and renamed into place, so a run that starts meanwhile never finds half a build.
    cache.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=f"{simulator}-", dir=cache))
    if simulator == "verilator":
        command += ["-Mdir", str(scratch / "obj"), "-o", str(scratch / name)]
    else:
        command += ["-o", str(scratch / name)]
    try:
        result = subprocess.run(command + [str(path) for path in sources], capture_output=True, text=True)
    except OSError as error:
        shutil.rmtree(scratch, ignore_errors=True)
        raise ModelError(f"{simulator} can't start: {error}") from None
    if result.returncode != 0 or not (scratch / name).exists():
        shutil.rmtree(scratch, ignore_errors=True)
        raise ModelError(f"{simulator} build failed:\n{(result.stdout + result.stderr)[-3000:]}")
    shutil.rmtree(scratch / "obj", ignore_errors=True)
    try:
        scratch.rename(folder)
    except OSError:
        shutil.rmtree(scratch, ignore_errors=True)
        if not (folder / name).exists():
            raise ModelError(f"can't place the build in {folder}") from None

    # Builds of earlier sources. Scratch folders have shorter names and are left alone.
    for old in cache.glob(f"{simulator}-*"):
        if old != folder and len(old.name) == len(folder.name):
            shutil.rmtree(old, ignore_errors=True)
    return simulator, folder / name


# RUN

@dataclasses.dataclass
class Record:
    voltage: np.ndarray            # mean of V(OUTP) - V(OUTN) over each step
    step_s: float
    tone_hz: float
    amplitude_v: float             # differential input, peak
    start: int                     # first step of the measured window
    periods: int                   # tone periods in the window
    decimation: int                # steps a sample after the lowpass
    carrier_hz: float
    cpu_s: float = 0.0

    @property
    def period_steps(self):
        return round(1.0 / (self.tone_hz * self.step_s))

    @property
    def time(self):
        """Middle of each step."""
        return (np.arange(len(self.voltage)) + 0.5) * self.step_s

    @property
    def output(self):
        return self.voltage

    @property
    def period_edges(self):
        """Rising CLKC edges, where the carrier is at its bottom."""
        steps = round(1.0 / (self.carrier_hz * self.step_s))
        return np.arange(len(self.voltage) // steps + 1) * steps * self.step_s


def read_record(path, steps):
    """One mean voltage a step from the model's record, which closes with 'end STEPS'."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise ModelError(f"can't read the record: {error}") from None
    body = data.rstrip()
    if body.count(b"\n") != steps or body.rsplit(b"\n", 1)[-1].strip() != f"end {steps}".encode():
        raise ModelError(f"the record does not hold {steps} steps closed by 'end {steps}'")
    try:
        voltage = np.loadtxt(io.BytesIO(body), max_rows=steps, ndmin=1)
    except ValueError as error:
        raise ModelError(f"the record is garbled: {error}") from None
    if voltage.shape != (steps,):
        raise ModelError(f"the record holds {voltage.size} values, not {steps}")
    if not np.all(np.isfinite(voltage)):
        raise ModelError("the record holds a value that is not a number")
    return voltage


def plusargs(flat, steps_period, step_s, noise_steps):
    """The coefficients as the blocks read them, in SI units but for the bridge's nanoseconds."""
    values = {
        "step_s": step_s, "pvdd": flat["pvdd"], "board.source_ohm": flat["source_ohm"],
        "carrier.amplitude_v": flat["carrier.amplitude_v"], "carrier.offset_v": flat["carrier.offset_v"],
        "comparator.offset_v": flat["comparator.offset_v"], "load.r_ohm": flat["load.r_ohm"],
        "load.l_h": flat["load.l_h"],
    }
    for block in ("int1", "int2", "sum", "bridge"):
        for name in REQUIRED[block]:
            values[f"{block}.{name}"] = flat[f"{block}.{name}"]
    arguments = [f"+{name}={value:.17g}" for name, value in values.items()]
    return arguments + [f"+carrier.steps={steps_period}", f"+input.noise_steps={noise_steps}"]


def write_delays(table, path):
    """The first line holds the numbers of slopes and modes. The slope axis, the mode axis and one
    rise and fall pair a grid point, slope by slope, follow."""
    lines = [f"{len(table.slopes)} {len(table.modes)}", " ".join(f"{value:.17g}" for value in table.slopes),
             " ".join(f"{value:.17g}" for value in table.modes)]
    for i in range(len(table.slopes)):
        for j in range(len(table.modes)):
            lines.append(f"{table.rise_ns[i, j]:.17g} {table.fall_ns[i, j]:.17g}")
    Path(path).write_text("\n".join(lines) + "\n")


def run(coefficients, folder=None, tone_hz=TONE_HZ, level_dbfs=LEVEL_DBFS, settle_s=SETTLE_S, measure_s=MEASURE_S,
        noise=True, noise_seed=NOISE_SEED, simulator=SIMULATOR, cache=None):
    """Run the model on one tone and return its Record. Without a folder the run's files go to a
    temporary one.

    The tone is moved to a whole number of lowpass samples a period (by 0.025 % at most at 1 kHz),
    so that the window holds whole periods. The run goes on past the window for the lowpass."""
    flat = check(coefficients)
    steps_period = steps_per_period(flat)
    step_s = 1.0 / (flat["carrier.frequency_hz"] * steps_period)
    decimation = steps_period // 2
    tone_samples = max(2, round(1.0 / (tone_hz * step_s * decimation)))
    tone_hz = 1.0 / (tone_samples * step_s * decimation)
    period_steps = tone_samples * decimation
    start = max(1, math.ceil(settle_s * tone_hz)) * period_steps
    periods = max(1, round(measure_s * tone_hz))
    steps = start + periods * period_steps + len(lowpass(step_s, flat["carrier.frequency_hz"])) // 2 + 1
    amplitude = FULL_SCALE_V * 10 ** (level_dbfs / 20)
    noise_steps = steps_period // NOISE_SHARE if noise else 0
    if noise and not isinstance(noise_seed, numbers.Integral):
        raise ModelError(f"noise needs a fixed integer seed, not {noise_seed!r}")

    simulator, image = build(simulator, cache)
    owned = folder is None
    folder = Path(tempfile.mkdtemp(prefix="varpwm-model-") if owned else folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        arguments = plusargs(flat, steps_period, step_s, noise_steps)
        if noise_steps:
            samples = noise_samples(flat, steps // noise_steps + 2, noise_steps * step_s, noise_seed)
            np.savetxt(folder / "noise.txt", samples, fmt="%.12e")
            arguments.append(f"+input.noise_file={folder / 'noise.txt'}")
        write_delays(flat["comparator.delay"], folder / "delays.txt")
        arguments += [f"+comparator.delay_file={folder / 'delays.txt'}", f"+run.record={folder / 'record.txt'}",
                      f"+run.steps={steps}", f"+input.amplitude_v={amplitude:.17g}",
                      f"+input.frequency_hz={tone_hz:.17g}"]
        command = [str(image)] if simulator == "verilator" else ["vvp", "-n", str(image)]
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            result = subprocess.run(command + arguments, capture_output=True, text=True, cwd=folder)
        except OSError as error:
            raise ModelError(f"the model can't start: {error}") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        output = result.stdout + result.stderr
        if result.returncode != 0 or "FATAL" in output.upper() or "%Error" in output:
            raise ModelError(f"the model run failed:\n{output[-3000:]}")
        voltage = read_record(folder / "record.txt", steps)
    finally:
        if owned:
            shutil.rmtree(folder, ignore_errors=True)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    return Record(voltage, step_s, tone_hz, amplitude, start, periods, decimation, flat["carrier.frequency_hz"], cpu)


# FIGURES

def lowpass(step_s, carrier_hz):
    rate = 1.0 / step_s
    stop = STOP_SHARE * carrier_hz
    taps, beta = signal.kaiserord(STOP_DB, 2 * (stop - PASS_HZ) / rate)
    taps += 1 - taps % 2
    return signal.firwin(taps, 0.5 * (PASS_HZ + stop), window=("kaiser", beta), fs=rate)


def window(record):
    """The measured window after the lowpass, one sample every record.decimation steps."""
    voltage = np.asarray(record.voltage, float)
    if voltage.ndim != 1 or not np.all(np.isfinite(voltage)):
        raise MeasureError("the record is not one finite waveform")
    if record.periods < 1 or record.period_steps % record.decimation \
            or abs(record.period_steps * record.tone_hz * record.step_s - 1) > 1e-9:
        raise MeasureError("the window does not hold whole tone periods of whole samples")
    taps = lowpass(record.step_s, record.carrier_hz)
    half, every = len(taps) // 2, record.decimation
    count = record.periods * record.period_steps // every
    # upfirdn keeps every full-convolution sample whose index is a multiple of the decimation, so
    # the piece starts a whole number of samples ahead to centre the taps on the window's steps.
    ahead = math.ceil(2 * half / every)
    first = record.start + half - ahead * every
    last = record.start + half + (count - 1) * every
    if first < 0 or last >= len(voltage):
        raise MeasureError("the record is too short for its window and the lowpass")
    return signal.upfirdn(taps, voltage[first:last + 1], 1, every)[ahead:ahead + count]


def spectrum(record):
    """Frequencies and rms amplitudes of the window, with the tone on bin record.periods."""
    samples = window(record)
    amplitude = np.abs(np.fft.rfft(samples)) / len(samples) * math.sqrt(2)
    amplitude[0] /= math.sqrt(2)
    return np.fft.rfftfreq(len(samples), record.step_s * record.decimation), amplitude


def _band(record, band):
    frequency, amplitude = spectrum(record)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    inside[record.periods] = False
    harmonic = np.arange(len(frequency)) % record.periods == 0
    return amplitude, amplitude[record.periods], inside, harmonic


def thd_n_db(record, band=BAND_HZ):
    """Everything in the band but the tone, against the tone."""
    amplitude, tone, inside, _ = _band(record, band)
    return 10 * math.log10(np.sum(amplitude[inside] ** 2) / tone ** 2)


def thd_db(record, band=BAND_HZ):
    """Harmonics in the band against the tone."""
    amplitude, tone, inside, harmonic = _band(record, band)
    return 10 * math.log10(np.sum(amplitude[inside & harmonic] ** 2) / tone ** 2)


def noise_uvrms(record, band=BAND_HZ, gain=2.0):
    """What is in the band besides the tone and its harmonics, referred to the input."""
    amplitude, _, inside, harmonic = _band(record, band)
    return 1e6 * math.sqrt(np.sum(amplitude[inside & ~harmonic] ** 2)) / gain


def gain(record):
    """Output over input at the tone, negative if the output's in-phase part is."""
    samples = window(record)
    centres = record.start + record.decimation * np.arange(len(samples)) + 0.5
    phase = 2 * np.pi * record.tone_hz * record.step_s * centres
    in_phase, quadrature = 2 * np.mean(samples * np.sin(phase)), 2 * np.mean(samples * np.cos(phase))
    return math.copysign(math.hypot(in_phase, quadrature), in_phase) / record.amplitude_v


# LINEARISED LOOP

def _integrator(flat, name, r_source=0.0, feedback=True, zero=False):
    """Constants of an integrator as integrator.sv derives them."""
    g_in = 1.0 / (flat[f"{name}.r_in"] + r_source)
    g_fb = 1.0 / flat[f"{name}.r_fb"] if feedback else 0.0
    r_zero = flat[f"{name}.r_zero"] if zero else 0.0
    c, gain = flat[f"{name}.c"], flat[f"{name}.gain"]
    unity = 2 * np.pi * flat[f"{name}.gbw_hz"]
    r_parallel = 1.0 / (g_in + g_fb)
    noise_gain = 1.0 + r_zero / r_parallel
    kappa = 1.0 + noise_gain / gain + 1.0 / (unity * r_parallel * c)
    return dict(g_in=g_in, g_fb=g_fb, r_zero=r_zero, c=c, kappa=kappa, tau=noise_gain / (unity * kappa),
                leak=1.0 / (gain * r_parallel))


def _response(constants, s, conductance):
    """Output over a voltage that drives the summing node through the conductance G, from
    y (kappa C s (1 + s tau) + leak) = -(1 + s Rz C) G v."""
    k = constants
    return -(1 + s * k["r_zero"] * k["c"]) * conductance / (k["kappa"] * k["c"] * s * (1 + s * k["tau"]) + k["leak"])


def _filter_path(flat, s):
    """lf over the bridge's open-circuit voltage, through the receiver divider, Rf, int1 and int2."""
    one = _integrator(flat, "int1", flat["source_ohm"])
    two = _integrator(flat, "int2", feedback=False, zero=True)
    load = flat["load.r_ohm"] + s * flat["load.l_h"]
    legs = load / (load + flat["bridge.r_high_ohm"] + flat["bridge.r_low_ohm"])
    # Rf takes the opposite leg, hence the negative conductance.
    return legs * _response(one, s, -one["g_fb"]) * _response(two, s, two["g_in"])


def ripple(flat, duty, times):
    """Periodic part of lf at the given times, with the bridge high from 0 to duty periods."""
    period = 1.0 / flat["carrier.frequency_hz"]
    k = np.arange(1, HARMONICS + 1)
    bridge = flat["pvdd"] / (1j * np.pi * k) * (1 - np.exp(-2j * np.pi * k * duty))
    terms = bridge * _filter_path(flat, 2j * np.pi * k / period)
    return 2 * np.real(np.exp(2j * np.pi * np.outer(np.asarray(times, float), k) / period) @ terms)


def loop_delay(flat):
    """Time from a crossing to the leg edge, made of the comparator delay at the idle crossing
    slope, the dead time and half an edge."""
    table = flat["comparator.delay"]
    period = 1.0 / flat["carrier.frequency_hz"]
    fixed = 1e-9 * (flat["bridge.dead_time_ns"] + 0.5 * flat["bridge.edge_ns"] / EDGE_SHARE)
    delay = fixed + 1e-9 * float(np.median([table.rise_ns, table.fall_ns]))
    for _ in range(2):
        early, late = ripple(flat, 0.5, [-delay - SLOPE_SPAN * period, -delay])
        slope = (flat["sum.w_carrier"] * 4 * flat["carrier.amplitude_v"] / period
                 + flat["sum.w_filter"] * (late - early) / (SLOPE_SPAN * period))
        delay = fixed + 1e-9 * table.delay_ns(1e-9 * slope)
    return delay


def pwm_gain(flat):
    """Mean OUTP - OUTN over the mean comparator input m, at 50 % duty.

    With the ripple r of lf, the crossings at duty D give m = w_c A (D - 1/2) - w_f (r_rise + r_fall) / 2.
    The ripple's slope at the crossing would overstate its effect, because the ripple peaks where
    the legs switch and its peak moves with them. What is left comes from the delay to the edge
    and from int2's integrating part."""
    period = 1.0 / flat["carrier.frequency_hz"]
    delay = loop_delay(flat)

    def crossings(duty):
        return np.sum(ripple(flat, duty, [-delay, duty * period - delay]))

    change = (crossings(0.5 + DUTY_STEP) - crossings(0.5 - DUTY_STEP)) / (2 * DUTY_STEP)
    return 2 * flat["pvdd"] / (flat["sum.w_carrier"] * flat["carrier.amplitude_v"] - 0.5 * flat["sum.w_filter"] * change)


def _loop_gain(flat, frequency):
    s = 2j * np.pi * np.asarray(frequency, float)
    return -pwm_gain(flat) * flat["sum.w_filter"] * _filter_path(flat, s) * np.exp(-s * loop_delay(flat))


def loop_gain(coefficients, frequency):
    """Loop gain at the frequencies, positive at low frequency for negative feedback."""
    return _loop_gain(check(coefficients), frequency)


def loop_pm(coefficients):
    """Phase margin in degrees and unity-gain frequency in Hz of the linearised loop."""
    flat = check(coefficients)
    frequency = np.logspace(0, 8, 4001)
    response = _loop_gain(flat, frequency)
    magnitude = np.log(np.abs(response))
    if magnitude[0] <= 0:
        raise ModelError("the loop gain is below one at 1 Hz")
    below = np.nonzero(magnitude <= 0)[0]
    if not len(below):
        raise ModelError("the loop gain is still above one at 100 MHz")
    n = below[0]
    unity = math.exp(optimize.brentq(lambda x: math.log(abs(_loop_gain(flat, math.exp(x)))),
                                     math.log(frequency[n - 1]), math.log(frequency[n]), xtol=1e-12))
    phase = np.unwrap(np.angle(response[:n]))[-1] + np.angle(_loop_gain(flat, unity) / response[n - 1])
    return 180.0 + math.degrees(phase), unity


# CLOSED LOOP
# Time in microseconds, so that the polynomial coefficients stay within a few decades.

def _polynomial(coefficients):
    """Coefficients of s in 1/s, highest power first, rescaled to s in 1/us."""
    coefficients = np.asarray(coefficients, float)
    return coefficients * 1e6 ** np.arange(len(coefficients) - 1, -1, -1)


def _integrator_polynomials(constants, conductance):
    k = constants
    return (_polynomial([-k["r_zero"] * k["c"] * conductance, -conductance]),
            _polynomial([k["kappa"] * k["c"] * k["tau"], k["kappa"] * k["c"], k["leak"]]))


def closed_loop(coefficients):
    """OUTP - OUTN over the differential input of the linearised loop, as a scipy.signal.lti in us.

    The input reaches the comparator through the feedforward weight and lf through Rin, int1 and
    int2. The loop delay enters as a second-order Pade approximant."""
    flat = check(coefficients)
    one = _integrator(flat, "int1", flat["source_ohm"])
    two = _integrator(flat, "int2", feedback=False, zero=True)
    gain, delay = pwm_gain(flat), loop_delay(flat)
    w_input, w_filter = flat["sum.w_input"], flat["sum.w_filter"]

    input_num, one_den = _integrator_polynomials(one, one["g_in"])
    feedback_num, _ = _integrator_polynomials(one, -one["g_fb"])
    two_num, two_den = _integrator_polynomials(two, two["g_in"])
    legs_num = _polynomial([flat["load.l_h"], flat["load.r_ohm"]])
    legs_den = _polynomial([flat["load.l_h"], flat["load.r_ohm"] + flat["bridge.r_high_ohm"] + flat["bridge.r_low_ohm"]])
    pade_num = _polynomial([delay ** 2 / 12, -delay / 2, 1.0])
    pade_den = _polynomial([delay ** 2 / 12, delay / 2, 1.0])

    mul = np.polymul
    forward = np.polyadd(w_input * mul(one_den, two_den), w_filter * mul(two_num, input_num))
    numerator = gain * mul(mul(legs_num, pade_num), forward)
    denominator = np.polysub(mul(mul(one_den, two_den), mul(legs_den, pade_den)),
                             gain * w_filter * mul(mul(two_num, feedback_num), mul(legs_num, pade_num)))
    numerator, denominator = np.trim_zeros(numerator, "f"), np.trim_zeros(denominator, "f")
    return signal.lti(numerator / denominator[0], denominator / denominator[0])


def settling_time(time, response, final, band):
    """First time after which the response stays within band of its final value, or nan if it
    is still outside at the end."""
    outside = np.nonzero(np.abs(np.asarray(response) - final) > band)[0]
    if not len(outside):
        return float(time[0])
    if outside[-1] == len(time) - 1:
        return math.nan
    return float(time[outside[-1] + 1])


def step_settling_us(coefficients, step_v=0.3 * FULL_SCALE_V, band_v=0.02 * FULL_SCALE_V, span_us=60.0):
    """Time in us for the output to come within band_v of its final value after an input step of
    step_v from rest. The band is 1 % of the output's full scale, twice the input's."""
    system = closed_loop(coefficients)
    time = np.linspace(0.0, span_us, round(span_us * 200) + 1)
    _, response = signal.step(system, T=time)
    final = step_v * system.num[-1] / system.den[-1]
    return settling_time(time, step_v * response, final, band_v)


# COMMAND

def figures(coefficients, noise=True, simulator=SIMULATOR):
    record = run(coefficients, noise=noise, simulator=simulator)
    margin, unity = loop_pm(coefficients)
    return {"thd_n_db": thd_n_db(record), "loop_pm_deg": margin, "unity_gain_khz": unity / 1e3,
            "thd_db": thd_db(record), "noise_uvrms": noise_uvrms(record), "gain": gain(record),
            "model_cpu_s": record.cpu_s}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m varpwm.model")
    parser.add_argument("--coefficients", type=Path, help="JSON file to use instead of the block benches")
    parser.add_argument("--simulator", choices=("verilator", "icarus"), default=SIMULATOR)
    parser.add_argument("--no-noise", action="store_true")
    arguments = parser.parse_args(argv)
    try:
        if arguments.coefficients:
            try:
                coefficients = json.loads(arguments.coefficients.read_text())
            except (OSError, ValueError) as error:
                raise ModelError(f"can't read {arguments.coefficients}: {error}") from None
        else:
            folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else Path.cwd()
            try:
                from . import coefficients as benches
                coefficients = benches.measure(folder)
            except Exception as error:
                raise ModelError(f"no coefficients, {type(error).__name__}: {error}") from None
        values = figures(coefficients, not arguments.no_noise, arguments.simulator)
    except MeasureError as error:
        sys.exit(f"model: no figure, {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
