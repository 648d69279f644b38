import re

import pytest

from decks import case_text, run_deck


def run_case(tmp_path, replace=(), rename=None):
    text = case_text("tank_gain_rlc.sp", "response.sp")
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    if rename:
        text = re.sub(rf"\b{rename[0]}\b", rename[1], text)
    return run_deck(tmp_path, text)


def test_tank_gain_of_known_tank(tmp_path):
    _, fig = run_case(tmp_path)
    assert fig["tank_gain"] == pytest.approx(2.0, rel=0.01)


def test_tank_gain_follows_the_loss_not_the_output(tmp_path):
    # half the loss resistance halves the tank gain; a larger output stage changes nothing
    _, fig = run_case(tmp_path, replace=[("r1 tp tn 2k", "r1 tp tn 1k"), ("tp tn 0.25", "tp tn 1"),
                                         ("tp tn -0.25", "tp tn -1")])
    assert fig["tank_gain"] == pytest.approx(1.0, rel=0.01)


def test_missing_tank_fails(tmp_path):
    result, fig = run_case(tmp_path, rename=("tp", "tank"))
    assert "tank_gain" not in fig
    assert "response: error" in result.stdout
