"""Fundamental of a 10 kHz, -6 dBFS tone on the whole transistor circuit against the loop model at the same corner."""

import os
import sys
from pathlib import Path

import numpy as np

from . import coefficients, measure, model
from .deck import body, ran_to_end, run_deck, whole_deck
from .post import DC_MEASURE, TONE_HZ, difference, period_edges

LEVEL_DBFS = -6
PERIODS = 52                       # carrier periods fitted after settling, as two halves that must agree
MODEL_SETTLE = 0.2e-3
LIMIT_DB = 0.3                     # model_agreement row
HARMONICS = 3
NAMES = ["outp", "outn", "clkc", "inp", "inn"]


def fundamental(t, output, edges):
    """Fundamental over PERIODS carrier periods, once its two halves agree within a tenth of the row's limit."""
    if len(edges) < PERIODS + 1:
        raise measure.MeasureError(f"{len(edges) - 1} carrier periods to fit, not {PERIODS}")
    edges = edges[:PERIODS + 1]
    halves = measure.half_amplitudes(t, output, TONE_HZ, edges)
    if abs(20 * np.log10(halves[0] / halves[1])) > 0.1 * LIMIT_DB:
        raise measure.MeasureError(f"the fundamental moved from {halves[0]:.5g} V to {halves[1]:.5g} V between the halves")
    return measure.fit_tone(t, output, TONE_HZ, edges, HARMONICS).amplitude


def transistor_fundamental(folder, vdd):
    record = measure.read_wrdata(folder / "agree.txt", NAMES)
    t, output = difference(record, "outp", "outn")
    return fundamental(t, output, period_edges(record, vdd, DC_MEASURE, np.inf))


def model_fundamental(values, folder):
    record = model.run(values, folder, tone_hz=TONE_HZ, level_dbfs=LEVEL_DBFS, settle_s=MODEL_SETTLE,
                       measure_s=1 / TONE_HZ, noise=False)
    edges = record.period_edges
    return fundamental(record.time, record.output, edges[edges >= record.start * record.step_s])


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    done = run_deck(folder, "agree", whole_deck("agree", root, body("agree", root), header, os.environ["SIGNOFF_NETLIST"]))
    if not ran_to_end(done):
        sys.exit(f"agree: ngspice failed or stopped, see {folder / 'agree.log'}")

    try:
        transistors = transistor_fundamental(folder, vdd)
        values = coefficients.measure(folder / "blocks")
        loop = model_fundamental(values, folder / "model")
    except (measure.MeasureError, coefficients.CoefficientError, model.ModelError) as error:
        sys.exit(f"agree: {error}")
    print(f"transistor_fundamental_v = {transistors:.6g}")
    print(f"model_fundamental_v = {loop:.6g}")
    print(f"fundamental_error_db = {abs(20 * np.log10(loop / transistors)):.4g}")


if __name__ == "__main__":
    main()
