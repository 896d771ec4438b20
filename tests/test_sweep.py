import pytest

from varpwm import sweep
from varpwm.sweep import SweepError

USAGE = """Total analysis time (seconds) = 410
Transient timepoints = 45100
Rejected timepoints = 2050
Transient iterations = 164000
"""


def test_run_to_its_end_gives_its_cost():
    figures = sweep.parse("Note: tran done\n" + USAGE, 41e-6)
    assert not figures["stopped"]
    assert figures["end_us"] == pytest.approx(41.0)
    assert figures["points_per_us"] == pytest.approx(1100.0)
    assert figures["iterations_per_us"] == pytest.approx(4000.0)
    assert figures["cpu_s_per_us"] == pytest.approx(10.0)


def test_stop_is_reported_with_its_time():
    log = ('doAnalyses: TRAN:  Timestep too small; time = 9.25027e-06, timestep = 6.25e-21: '
           'trouble with node "vdd_bond"\n' + USAGE)
    figures = sweep.parse(log, 41e-6)
    assert figures["stopped"]
    assert figures["end_us"] == pytest.approx(9.25027)
    assert figures["points_per_us"] == pytest.approx(45100 / 9.25027)


def test_log_without_usage_fails():
    with pytest.raises(SweepError, match="Transient iterations"):
        sweep.parse(USAGE.replace("Transient iterations", "Iterations"), 41e-6)


def test_other_error_fails():
    with pytest.raises(SweepError, match="error"):
        sweep.parse("Error: unknown subckt: xdut\n" + USAGE, 41e-6)


def test_setting_is_read_from_the_deck():
    deck = (".option seed=3 method=gear reltol=1e-4\n.option xtrtol=7\n"
            "bhint hint 0 v=tanh(v(a))\nchint hint 0 100p\n")
    assert sweep.setting(deck) == "method=gear reltol=1e-4 xtrtol=7, step hint"
    assert sweep.setting(".option method=gear\nabridge_guard [a] [b] m\n") == "method=gear, edge probes"
    assert sweep.setting(deck + "bhint_cos hint_cos 0 v=cos(v(a))\n") == "method=gear reltol=1e-4 xtrtol=7, step hint, cosine hint"


def test_table_keeps_every_stop():
    runs = [{"bench": "idle", "setting": "s", "corner": corner, "sample": "", "core": "extracted", "end_us": end, "stopped": end < 41,
             "points_per_us": 1000.0, "iterations_per_us": 3000.0, "cpu_s_per_us": 11.0}
            for corner, end in (("tt", 41.0), ("ff_cold", 8.7))]
    text = sweep.table(runs)
    assert "2 runs, 1 stopped." in text
    assert "stop at 8.70" in text and "end at 41" in text


def test_core_is_read_from_the_netlist():
    extracted = "* The cells of bench idle\n* pwm_core, extracted by Magic\n.subckt pwm_core lfp lfn\n.ends\n"
    schematic = "* pwm_core\n.include pwm_sum.spice\n* pwm_core\n.subckt pwm_core lfp lfn\n.ends\n"
    assert sweep.core(extracted) == "extracted"
    assert sweep.core(schematic) == "schematic"
    assert sweep.core(".subckt bridge in en\n.ends\n") == "-"
