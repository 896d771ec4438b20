from pathlib import Path

import numpy as np
import pytest

from varpwm import agree, coefficients, measure


ROOT = Path(__file__).parent.parent

# INTEGRATOR FIT

FREQUENCY = np.logspace(0, 8, 81)


def test_fit_recovers_an_integrator_with_a_zero():
    true = (9.6e-6, 4.8e-6, 150.0, 2e6)
    response = coefficients.integrator_response(FREQUENCY, *true)
    fit = coefficients.fit_integrator(FREQUENCY, response, (5e-6, 1e-6, 1e3, 10e6))
    assert fit["tau_in"] == pytest.approx(true[0], rel=1e-3)
    assert fit["tau_zero"] == pytest.approx(true[1], rel=1e-3)
    assert fit["gain"] == pytest.approx(true[2], rel=1e-2)
    assert fit["gbw_hz"] == pytest.approx(true[3], rel=1e-2)


def test_fit_finds_a_bypassed_zero():
    response = coefficients.integrator_response(FREQUENCY, 9.6e-6, 0.0, 150.0, 2e6)
    fit = coefficients.fit_integrator(FREQUENCY, response, (9.6e-6, 4.8e-6, 150.0, 2e6))
    assert fit["tau_zero"] < 1e-3 * 9.6e-6


def test_fit_with_feedback_sets_the_low_frequency_gain():
    # Rf = 2 Rin: the DC gain is A0 Rin||Rf / Rin = 2 A0 / 3
    response = coefficients.integrator_response(FREQUENCY, 8e-7, 0.0, 450.0, 7e6, feedback=0.5)
    assert abs(response[0]) == pytest.approx(300.0, rel=1e-3)
    fit = coefficients.fit_integrator(FREQUENCY, response, (1e-6, 0.0, 1e3, 10e6), feedback=0.5, zero=False)
    assert fit["tau_in"] == pytest.approx(8e-7, rel=1e-3)
    assert fit["gain"] == pytest.approx(450.0, rel=1e-2)


def test_ideal_integrator_phase_and_sign():
    response = coefficients.integrator_response([1e4], 1e-6, 0.0, 1e9, 1e12)
    assert abs(response[0]) == pytest.approx(1 / (2 * np.pi * 1e4 * 1e-6), rel=1e-4)
    assert np.degrees(np.angle(response[0])) == pytest.approx(90.0, abs=0.01)


# PRINTED FIGURES AND TABLES

def test_figures_are_read_by_name():
    log = "r_in = 4.0015e+04\nr_fb = 8.0017e+04\n"
    assert coefficients.figures(log, ["r_in", "r_fb"], "int1") == {"r_in": 40015.0, "r_fb": 80017.0}


@pytest.mark.parametrize("log", ["r_in = 4e4\n", "r_in = 4e4\nr_fb = nan\n", "r_in = 4e4\nr_fb = garbled\n", ""])
def test_missing_or_garbled_figures_raise(log):
    with pytest.raises(coefficients.CoefficientError):
        coefficients.figures(log, ["r_in", "r_fb"], "int1")


def test_garbled_table_raises(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1 2 1 3\n2 2 2 x\n")
    with pytest.raises(coefficients.CoefficientError):
        coefficients.table(path, 4)
    with pytest.raises(coefficients.CoefficientError):
        coefficients.table(tmp_path / "missing.txt", 4)


def test_narrow_table_raises(tmp_path):
    path = tmp_path / "noise.txt"
    np.savetxt(path, np.ones((10, 3)))
    with pytest.raises(coefficients.CoefficientError):
        coefficients.table(path, 2)


# AGREEMENT FIT

def tone(amplitude, drift=0.0):
    t = np.arange(0, 80e-6, 2e-9)
    edges = np.arange(1e-6, 79e-6, 1e-6)
    envelope = amplitude * (1 + drift * t / 80e-6)
    return t, envelope * np.sin(2 * np.pi * 1e4 * t + 0.3) + 0.01, edges


def test_fundamental_of_a_known_tone():
    t, v, edges = tone(0.45)
    assert agree.fundamental(t, v, edges) == pytest.approx(0.45, rel=1e-4)


def test_fundamental_moving_between_halves_raises():
    t, v, edges = tone(0.45, drift=0.05)
    with pytest.raises(measure.MeasureError):
        agree.fundamental(t, v, edges)


def test_fundamental_needs_the_whole_window():
    t, v, edges = tone(0.45)
    with pytest.raises(measure.MeasureError):
        agree.fundamental(t, v, edges[:40])


def test_zero_capacitor_is_read_from_the_netlist():
    netlist = (ROOT / "cells" / "int2.spice").read_text()
    assert coefficients.zero_capacitor(netlist) == "w=73u l=73u"
    assert coefficients.zero_capacitor(netlist.replace("w=73u l=73u", "w=60u l=61u")) == "w=60u l=61u"
    # the planted fault wires C2 from the summing node instead of the zero node
    assert coefficients.zero_capacitor(netlist.replace("xc1a zero1 outp", "xc1a gn outp")) == "w=73u l=73u"


def test_netlist_without_c2_fails():
    with pytest.raises(coefficients.CoefficientError, match="C2"):
        coefficients.zero_capacitor(".subckt int2_net a b\nxr a b vss rppd w=1u l=1u\n.ends\n")
