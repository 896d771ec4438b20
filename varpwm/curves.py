"""Datasheet curves: THD+N against level and frequency from the model, and efficiency against load power on transistors."""

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, model
from .deck import body, ran_to_end, run_deck, whole_deck
from .post import DC_MEASURE, EFFICIENCY_COLUMNS, WINDOW, difference, period_edges

LEVELS_DBFS = (-60, -40, -30, -20, -10, -6, -3, -1)
FREQUENCIES_HZ = (100, 300, 1e3, 2e3, 3e3, 4e3, 5e3, 6e3, 7e3, 8e3, 10e3)
INPUTS_V = (0.05, 0.1, 0.2, 0.3)   # differential DC input of the efficiency curve
THD_N_TITLE = "varpwm THD+N, model with tt coefficients from the schematic"


# THD+N FROM THE MODEL

def thd_n_curves(coefficients, folder):
    """THD+N at 1 kHz against level, and at -3 dBFS against frequency."""
    def one(case):
        frequency, level = case
        record = model.run(coefficients, folder / f"run_{frequency:g}_{level:g}", tone_hz=frequency, level_dbfs=level)
        return model.thd_n_db(record)

    cases = [(1e3, level) for level in LEVELS_DBFS] + [(frequency, -3.0) for frequency in FREQUENCIES_HZ]
    with ThreadPoolExecutor(2) as pool:
        values = list(pool.map(one, cases))
    count = len(LEVELS_DBFS)
    return {"level_dbfs": list(LEVELS_DBFS), "thd_n_level_db": values[:count],
            "frequency_hz": list(FREQUENCIES_HZ), "thd_n_frequency_db": values[count:]}


# EFFICIENCY ON TRANSISTORS

def efficiency_deck(root, header, netlist, dcin):
    text = body("efficiency", root)
    text = text.replace("{vdd/2 + 0.1}", f"{{vdd/2 + {dcin / 2:g}}}").replace("{vdd/2 - 0.1}", f"{{vdd/2 - {dcin / 2:g}}}")
    if f"{dcin / 2:g}" not in text:
        raise measure.MeasureError("the efficiency deck's input sources were not found")
    return whole_deck(f"efficiency at {dcin:g} V", root, text, header, netlist)


def efficiency_point(folder, vdd, pvdd):
    """Load power and efficiency over whole carrier periods of the two self-check windows."""
    record = measure.read_wrdata(folder / "efficiency.txt", EFFICIENCY_COLUMNS)
    t, output = difference(record, "outp", "outn")
    load = output * record["iload"][1]
    supply = -(vdd * record["ivdd"][1] + pvdd * record["ipvdd"][1])
    edges = period_edges(record, vdd, DC_MEASURE, DC_MEASURE + 2 * WINDOW)
    load_w = measure.window_mean(t, load, edges[0], edges[-1])
    supply_w = measure.window_mean(t, supply, edges[0], edges[-1])
    return {"load_mw": 1e3 * load_w, "eta_pct": 100 * load_w / supply_w}


def efficiency_curve(folder):
    root = Path.cwd()
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    pvdd = float(os.environ.get("SIGNOFF_PVDD", vdd))

    def one(dcin):
        place = folder / f"dcin_{dcin:g}"
        place.mkdir(parents=True, exist_ok=True)
        done = run_deck(place, "efficiency", efficiency_deck(root, header, netlist, dcin))
        if not ran_to_end(done):
            raise measure.MeasureError(f"ngspice failed or stopped at {dcin:g} V, see {place / 'efficiency.log'}")
        return efficiency_point(place, vdd, pvdd)

    with ThreadPoolExecutor(len(INPUTS_V)) as pool:
        points = list(pool.map(one, INPUTS_V))
    return {"dcin_v": list(INPUTS_V), "load_mw": [p["load_mw"] for p in points], "eta_pct": [p["eta_pct"] for p in points]}


# PLOTS

def plot_thd_n(data, png, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (by_level, by_frequency) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    by_level.plot(data["level_dbfs"], data["thd_n_level_db"], "o-")
    by_level.set(xlabel="input level (dBFS), 1 kHz", ylabel="THD+N, 20 Hz to 20 kHz (dB)")
    by_frequency.semilogx(data["frequency_hz"], data["thd_n_frequency_db"], "o-")
    by_frequency.set(xlabel="frequency (Hz), -3 dBFS")
    by_level.axhline(-70, color="C3", linestyle="--", linewidth=0.8, label="limit at -3 dBFS")
    by_level.legend(fontsize=8)
    for axes in (by_level, by_frequency):
        axes.grid(True, linewidth=0.3)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(png)


def plot_efficiency(data, png, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=90)
    axes.plot(data["load_mw"], data["eta_pct"], "o-")
    axes.axhline(78, color="C3", linestyle="--", linewidth=0.8, label="limit at 10 mW")
    axes.legend(fontsize=8)
    axes.set(xlabel="load power (mW)", ylabel="efficiency (%)", title=title)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m varpwm.curves")
    parser.add_argument("curve", choices=("thd_n", "efficiency"))
    parser.add_argument("--coefficients", type=Path, help="coefficients.json of a model bench run (thd_n)")
    parser.add_argument("--data", type=Path, help="JSON of an earlier run, to plot again")
    parser.add_argument("--png", type=Path)
    arguments = parser.parse_args(argv)
    try:
        if arguments.curve == "thd_n" and arguments.data:
            plot_thd_n(json.loads(arguments.data.read_text()), arguments.png, THD_N_TITLE)
        elif arguments.curve == "thd_n":
            coefficients = json.loads(arguments.coefficients.read_text())
            data = thd_n_curves(coefficients, Path("build/curves"))
            Path("build/curves/thd_n.json").write_text(json.dumps(data, indent=1))
            plot_thd_n(data, arguments.png, THD_N_TITLE)
        elif arguments.data:
            data = json.loads(arguments.data.read_text())
            plot_efficiency(data, arguments.png, "varpwm efficiency, schematic, tt")
        else:
            folder = Path(os.environ["SIGNOFF_DIR"])
            data = efficiency_curve(folder)
            (folder / "efficiency_curve.json").write_text(json.dumps(data, indent=1))
            for dcin, load, eta in zip(data["dcin_v"], data["load_mw"], data["eta_pct"]):
                print(f"eta_{dcin * 1e3:.0f}mv_pct = {eta:.4g}")
                print(f"load_{dcin * 1e3:.0f}mv_mw = {load:.4g}")
    except (OSError, ValueError, KeyError, measure.MeasureError) as error:
        sys.exit(f"curves: {error}")


if __name__ == "__main__":
    main()
