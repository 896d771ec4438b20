"""Figures of the whole-circuit benches, from the records that their decks write into $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import FULL_SCALE_V, GAIN, MeasureError

ENABLE = 1e-6                      # EN rise in every bench but startup
SETTLE = 20e-6                     # after EN, before any window
MEASURE = ENABLE + SETTLE
DC_MEASURE = MEASURE + 5e-6        # idle, efficiency and agree, whose release transient decays with the loop's slowest pole
TONE_MEASURE = ENABLE + 40e-6      # at -1 dBFS the release transient's tail is about 0.5 mV 30 us after EN
WINDOW = 5e-6                      # the two self-check windows
POP_PERIODS = 10
CARRIER_WEIGHT = 9 / 20            # pwm_sum units on the carrier, of 20 a side
CLKT_HZ = 32.768e6
WINDOW_PERIODS = 64                # carrier periods of a counter window
GATES = [f"gate_{kind}{leg}" for leg in "pn" for kind in ("h", "l", "ch", "cl")]
DC_CASES = {"zero": 0.0, "high": 0.9, "low": -0.9}   # delay bench inputs in the order of its steps, share of full scale
STEP_ENDS = (36e-6, 56e-6, 76e-6)  # delay bench inputs change at the first two and the run ends at the last
TONE_HZ = 10e3
TONE_THD_DB = -50                  # tone_thd row


def period_edges(record, vdd, start, stop):
    """Rising CLKC edges from start to stop, so that windows hold whole carrier periods."""
    edges = measure.crossings(*record["clkc"], vdd / 2, +1)
    chosen = edges[(edges >= start - 1e-9) & (edges <= stop + 1e-9)]
    if len(chosen) < 2:
        raise MeasureError(f"fewer than two carrier edges between {start * 1e6:.1f} us and {stop * 1e6:.1f} us")
    return chosen


def difference(record, first, second):
    (t, a), (_, b) = record[first], record[second]
    return t, a - b


def windows_agree(record, vdd, quantity, tolerance, what, start=MEASURE):
    """The self-check: whole-period means of quantity over two successive 5 us windows agree."""
    first = period_edges(record, vdd, start, start + WINDOW)
    second = period_edges(record, vdd, start + WINDOW, start + 2 * WINDOW)
    values = [measure.window_mean(*quantity, edges[0], edges[-1]) for edges in (first, second)]
    measure.settled(*values, tolerance, what)
    return values


def pop_mv(record, vdd, start, stop):
    t, output = difference(record, "outp", "outn")
    return measure.pop(t, output, period_edges(record, vdd, start, stop), POP_PERIODS) * 1e3


# IDLE

def idle(folder, vdd):
    record = measure.read_wrdata(folder / "idle.txt", ["outp", "outn", "clkc", "ivdd", "ipvdd"])
    t, output = difference(record, "outp", "outn")
    supply = t, -(record["ivdd"][1] + record["ipvdd"][1])
    windows_agree(record, vdd, (t, output), 0.5e-3, "offset", DC_MEASURE)
    windows_agree(record, vdd, supply, 0.12e-3, "supply current", DC_MEASURE)
    edges = period_edges(record, vdd, DC_MEASURE, DC_MEASURE + 2 * WINDOW)
    return {"supply_ma": measure.window_mean(*supply, edges[0], edges[-1]) * 1e3,
            "offset_mv": abs(measure.window_mean(t, output, edges[0], edges[-1])) * 1e3,
            "pop_mv": pop_mv(record, vdd, ENABLE, DC_MEASURE)}


# EFFICIENCY

EFFICIENCY_COLUMNS = ["outp", "outn", "clkc", "ivdd", "ipvdd", "iload", "pvdd", "pvss", "vdd", "vss", *GATES]


def efficiency(folder, vdd):
    record = measure.read_wrdata(folder / "efficiency.txt", EFFICIENCY_COLUMNS)
    t, output = difference(record, "outp", "outn")
    pvdd = float(os.environ.get("SIGNOFF_PVDD", vdd))
    load = t, output * record["iload"][1]
    supply = t, -(vdd * record["ivdd"][1] + pvdd * record["ipvdd"][1])
    load_w = windows_agree(record, vdd, load, 0.1e-3, "load power", DC_MEASURE)
    supply_w = windows_agree(record, vdd, supply, 0.1e-3, "supply power", DC_MEASURE)
    measure.settled(100 * load_w[0] / supply_w[0], 100 * load_w[1] / supply_w[1], 7.8, "efficiency")
    edges = period_edges(record, vdd, DC_MEASURE, DC_MEASURE + 2 * WINDOW)
    load_mw = measure.window_mean(*load, edges[0], edges[-1]) * 1e3
    if abs(load_mw - 10) > 0.3:
        raise MeasureError(f"the load takes {load_mw:.3f} mW, not 10 +- 0.3 mW")
    eta = 100 * load_mw / (measure.window_mean(*supply, edges[0], edges[-1]) * 1e3)
    return {"eta_pct": eta, "load_mw": load_mw,
            "supply_bounce_v": supply_bounce(record, vdd, edges[0], edges[-1]),
            "vdd_bounce_mv": supply_bounce(record, vdd, edges[0], edges[-1], ("vdd", "vss")) * 1e3,
            "device_stress_v": device_stress(record, edges[0], edges[-1])}


def supply_bounce(record, vdd, start, stop, rails=("pvdd", "pvss")):
    """Largest departure of an on-chip supply from the pad voltage vdd."""
    t, rail = difference(record, *rails)
    inside = (t >= start) & (t <= stop)
    return float(np.max(np.abs(rail[inside] - vdd)))


def device_stress(record, start, stop):
    """Largest voltage across any bridge device: each leg to both rails, each gate to its leg, and the rails."""
    pairs = [("outp", "pvdd"), ("outp", "pvss"), ("outn", "pvdd"), ("outn", "pvss"), ("pvdd", "pvss")]
    pairs += [(gate, f"out{gate[-1]}") for gate in GATES]
    t = record["outp"][0]
    inside = (t >= start) & (t <= stop)
    return max(float(np.max(np.abs(difference(record, *pair)[1][inside]))) for pair in pairs)


# EDGE DELAY

def delay(folder, vdd):
    """Each DC input is held for one step, and is measured over the last two windows of its step."""
    names = ["cp", "cn", "cmp", "tri", "tref", "clkc", "outp", "outn", "pvdd", "pvss", "vdd", "vss", *GATES]
    record = measure.read_wrdata(folder / "delay.txt", names)
    t, comparator = difference(record, "cp", "cn")
    t_out, out = record["cmp"]
    figures, rising, falling = {}, [], []
    for step, case in enumerate(DC_CASES):
        end = STEP_ENDS[step]
        start = end - 2 * WINDOW
        halves = [(start, start + WINDOW), (start + WINDOW, end)]
        for direction, store, label in ((+1, rising, "rise"), (-1, falling, "fall")):
            means = [np.mean(measure.edge_delays(t, comparator, t_out, out, vdd / 2, direction, half)) for half in halves]
            measure.settled(*means, 0.2e-9, f"{label} delay at {case} input")
            value = np.mean(measure.edge_delays(t, comparator, t_out, out, vdd / 2, direction, (start, end)))
            store.append(value)
            figures[f"{label}_{case}_ns"] = value * 1e9
        figures[f"ripple_ratio_{case}"] = ripple_ratio(t, comparator, record, start, end)
        figures[f"supply_bounce_{case}_v"] = supply_bounce(record, vdd, start, end)
        figures[f"vdd_bounce_{case}_mv"] = supply_bounce(record, vdd, start, end, ("vdd", "vss")) * 1e3
        figures[f"device_stress_{case}_v"] = device_stress(record, start, end)
    figures["rise_spread_ns"] = measure.spread(rising) * 1e9
    figures["fall_spread_ns"] = measure.spread(falling) * 1e9
    figures["spread_ns"] = max(figures["rise_spread_ns"], figures["fall_spread_ns"])
    for name, unit in (("supply_bounce", "v"), ("vdd_bounce", "mv"), ("device_stress", "v")):
        figures[f"{name}_{unit}"] = max(figures.pop(f"{name}_{case}_{unit}") for case in DC_CASES)
    return figures


def ripple_ratio(t, comparator, record, start, stop):
    """Mean of |slope at the crossing / carrier share of that slope - 1| over the crossings from start to stop."""
    t_carrier, carrier = difference(record, "tri", "tref")
    ratios = []
    for direction in (+1, -1):
        for crossing in measure.crossings(t, comparator, 0.0, direction):
            if start <= crossing <= stop:
                step = 2e-9
                total = (np.interp(crossing + step, t, comparator) - np.interp(crossing - step, t, comparator)) / (2 * step)
                share = CARRIER_WEIGHT * (np.interp(crossing + step, t_carrier, carrier)
                                          - np.interp(crossing - step, t_carrier, carrier)) / (2 * step)
                ratios.append(abs(total / share - 1))
    if not ratios:
        raise MeasureError("no comparator crossing to take the ripple ratio from")
    return float(np.mean(ratios))


# TEST COUNT

def count(folder, vdd):
    """The counter's frame against the legs' duty over the same window, and the DC output over its last 10 us."""
    record = measure.read_wrdata(folder / "count.txt", ["outp", "outn", "clkc", "test", "tword", "inp", "inn"])
    t, output = difference(record, "outp", "outn")
    _, source = difference(record, "inp", "inn")
    test_rise = measure.crossings(*record["test"], vdd / 2, +1)
    if len(test_rise) != 1:
        raise MeasureError("TEST must rise once in the record")
    edges = measure.crossings(*record["clkc"], vdd / 2, +1)
    opening = edges[edges > test_rise[0]][0]
    closing = edges[edges > opening][WINDOW_PERIODS - 1]
    times, bits = measure.sample_word(*record["tword"], vdd / 2, 1 / CLKT_HZ, test_rise[0])
    frame = measure.decode_frames(times, bits)[0]
    if frame.start < closing:
        raise MeasureError("the frame came out before its window closed")
    full = (closing - opening) * CLKT_HZ
    errors = [abs(counted - measure.high_fraction(*record[leg], vdd / 2, opening, closing) * full) / full * 100
              for counted, leg in ((frame.count_p, "outp"), (frame.count_n, "outn"))]

    # DC output
    start = closing - 2 * WINDOW
    windows_agree(record, vdd, (t, output), 0.1 * 0.01 * GAIN * FULL_SCALE_V, "output", start)
    mean_output = measure.window_mean(t, output, start, closing)
    mean_input = measure.window_mean(t, source, start, closing)
    return {"error_pct": max(errors), "error_p_pct": errors[0], "error_n_pct": errors[1],
            "transfer_error_pct": measure.transfer_error_pct(mean_output, mean_input),
            "count_p": frame.count_p, "count_n": frame.count_n, "output_v": mean_output}


# TONE

def tone(folder, vdd):
    """THD over one tone period, after the fundamental's amplitude on each half of that period has held still."""
    record = measure.read_wrdata(folder / "tone.txt", ["outp", "outn", "clkc", "inp", "inn"])
    t, output = difference(record, "outp", "outn")
    period = 1 / TONE_HZ
    # Fitted freely over half a period, offset, phase and harmonics trade against the amplitude.
    amplitudes = measure.half_amplitudes(t, output, TONE_HZ, period_edges(record, vdd, TONE_MEASURE, TONE_MEASURE + period))
    measure.settled(*amplitudes, 0.1 * 10 ** (TONE_THD_DB / 20) * np.mean(amplitudes), "fundamental")
    result = measure.tone_spectrum(t, output, TONE_HZ, TONE_MEASURE, 1)
    return {"thd_db": result.thd_db, "thd_n_db": result.thd_n_db, "fundamental_v": result.fundamental}


# START-UP AND RECOVERY

STARTUP = {"enable": 5e-6, "settled": (20e-6, 30e-6), "overload": 30e-6, "overload_end": 50e-6,
           "recovered": (65e-6, 75e-6), "zero_input": 75e-6, "disable": 83e-6, "enable_again": 86e-6,
           "end": 98e-6}


def startup(folder, vdd):
    record = measure.read_wrdata(folder / "startup.txt", ["outp", "outn", "clkc", "inp", "inn", "pvdd", "pvss", *GATES])
    t, output = difference(record, "outp", "outn")
    _, source = difference(record, "inp", "inn")
    band = 0.01 * GAIN * FULL_SCALE_V
    figures = {}
    for name, start, final in (("settle_us", STARTUP["enable"], STARTUP["settled"]),
                               ("recovery_us", STARTUP["overload_end"], STARTUP["recovered"])):
        edges = period_edges(record, vdd, *final)
        wanted = GAIN * measure.window_mean(t, source, edges[0], edges[-1])
        final_value = measure.window_mean(t, output, edges[0], edges[-1])
        if abs(final_value - wanted) > band:
            raise MeasureError(f"{name}: the output settles at {final_value:.4f} V, not twice the input ({wanted:.4f} V)")
        for leg in ("outp", "outn"):
            rises = measure.crossings(*record[leg], vdd / 2, +1)
            if np.any(np.histogram(rises, edges)[0] == 0):
                raise MeasureError(f"{name}: {leg} misses a carrier period in its final window")
        edges = period_edges(record, vdd, start, final[1])
        means = measure.interval_means(t, output, edges)
        outside = np.nonzero(np.abs(means - wanted) > band)[0]
        figures[name] = ((edges[outside[-1] + 1] if len(outside) else edges[0]) - start) * 1e6

    # EN low pulse at zero input
    # Ten periods don't fit between EN falling and the second EN rise. That start holds the legs
    # low until the eighth rising carrier edge, so the windows around EN falling run on past it.
    figures["pop_fall_mv"] = pop_mv(record, vdd, STARTUP["disable"] - 3e-6, STARTUP["enable_again"] + 8e-6)
    figures["pop_rise_mv"] = pop_mv(record, vdd, STARTUP["enable_again"], STARTUP["end"])

    stress = (STARTUP["overload"], STARTUP["recovered"][1])
    figures["supply_bounce_v"] = supply_bounce(record, vdd, *stress)
    figures["device_stress_v"] = device_stress(record, *stress)
    return figures


BENCHES = {"idle": idle, "efficiency": efficiency, "delay": delay, "count": count, "tone": tone, "startup": startup}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        sys.exit(f"usage: python3 -m varpwm.post {{{'|'.join(BENCHES)}}}")
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else Path.cwd()
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        figures = BENCHES[argv[0]](folder, vdd)
    except MeasureError as error:
        sys.exit(f"{argv[0]}: no figure, {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
