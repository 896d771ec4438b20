from pathlib import Path

import pytest

from varpwm import curves
from varpwm.measure import MeasureError

from records import VDD
from test_post import efficiency_record

ROOT = Path(__file__).parent.parent


def test_efficiency_point_away_from_10_mw(tmp_path):
    # 0.1 V across 16 ohm at 25 mA gives 2.5 mW; the curve has no 10 mW check
    efficiency_record(tmp_path, 0.1, 5e-3)
    point = curves.efficiency_point(tmp_path, VDD, VDD)
    assert point["load_mw"] == pytest.approx(2.5, abs=1e-3)
    assert point["eta_pct"] == pytest.approx(50.0, abs=0.01)


def test_efficiency_point_of_a_garbled_record_fails(tmp_path):
    (tmp_path / "efficiency.txt").write_text("0 1 0\n1 x 2\n")
    with pytest.raises(MeasureError):
        curves.efficiency_point(tmp_path, VDD, VDD)


def test_efficiency_deck_moves_both_inputs():
    deck = curves.efficiency_deck(ROOT, "* header", "cells.spice", 0.3)
    assert "{vdd/2 + 0.15}" in deck and "{vdd/2 - 0.15}" in deck
    assert "{vdd/2 + 0.1}" not in deck


def test_efficiency_deck_without_its_input_sources_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(curves, "body", lambda bench, root: "vinp inp_src 0 0.6\n")
    with pytest.raises(MeasureError):
        curves.efficiency_deck(ROOT, "* header", "cells.spice", 0.3)
