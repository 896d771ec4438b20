import subprocess

import pytest

from varpwm import speed

USAGE = """Total analysis time (seconds) = {cpu}
Transient timepoints = {points}
Rejected timepoints = {rejected}
Transient iterations = {iterations}
"""


def log(settled, end):
    return "== settled\n" + USAGE.format(**settled) + "== end\n" + USAGE.format(**end)


def test_cost_after_settling_is_taken_between_the_pauses():
    figures = speed.per_us(speed.parse(log(dict(cpu=100, points=20000, rejected=5000, iterations=60000),
                                           dict(cpu=340, points=42000, rejected=10000, iterations=128000))))
    assert figures["s_per_us"] == pytest.approx(12.0)
    assert figures["points_per_us"] == pytest.approx(1100.0)
    assert figures["rejected_per_us"] == pytest.approx(250.0)
    assert figures["iterations_per_us"] == pytest.approx(3400.0)
    assert figures["settling_cpu_s"] == pytest.approx(100.0)


def test_run_that_stopped_before_the_end_fails():
    with pytest.raises(ValueError, match="both pauses"):
        speed.parse("== settled\n" + USAGE.format(cpu=1, points=1, rejected=0, iterations=3))


def test_run_that_stopped_fails_even_with_both_pauses():
    text = log(dict(cpu=100, points=5000, rejected=900, iterations=40000),
               dict(cpu=101, points=5001, rejected=901, iterations=40100))
    with pytest.raises(ValueError, match="stopped at 12.247 us"):
        speed.parse("doAnalyses: TRAN:  Timestep too small; time = 1.22469e-05, timestep = 6.25e-21\n" + text)


def test_stop_that_ngspice_writes_to_stderr_fails_the_run():
    # The landed settings stopped at 10.76 us with the stop on stderr and both pauses on stdout,
    # and the figures of the stopped run were printed as if it had ended.
    text = log(dict(cpu=100, points=5000, rejected=900, iterations=40000),
               dict(cpu=101, points=5001, rejected=901, iterations=40100))
    result = subprocess.CompletedProcess([], 0, stdout=text,
                                         stderr="doAnalyses: TRAN:  Timestep too small; time = 1.07605e-05, timestep = 6.25e-21\n")
    with pytest.raises(ValueError, match="stopped at 10.761 us"):
        speed.figures_of(result)


def test_landed_settings_put_back_the_probes_without_the_hint():
    text = speed.landed(".option klu\nbhint hint 0 v=tanh(v(a))\n+ *2\nchint hint 0 100p\n"
                        "bhint_cos hint_cos 0 v=cos(v(a))\nchint_cos hint_cos 0 100p\nxdut a b varpwm\n")
    assert "hint" not in text and "xdut a b varpwm" in text
    assert "abridge_guard" in text and ".option xtrtol=1" in text
    assert "klu" not in text


def test_a_run_ends_only_without_an_error_code_or_a_stop():
    from varpwm.deck import ran_to_end
    stop = "doAnalyses: TRAN:  Timestep too small; time = 7.39e-05, timestep = 6.25e-21\n"
    assert ran_to_end(subprocess.CompletedProcess([], 0, stdout="done\n", stderr=""))
    assert not ran_to_end(subprocess.CompletedProcess([], 0, stdout="done\n", stderr=stop))
    assert not ran_to_end(subprocess.CompletedProcess([], 1, stdout="done\n", stderr=""))
