import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
import draw  # noqa: E402


@pytest.mark.parametrize("layer, width, limit", [
    ("Metal1", 0.2, 0.36), ("Metal1", 2.0, 2.0), ("Metal3", 0.3, 0.6), ("Metal3", 3.5, 7.0),
    ("TopMetal1", 2.0, 30.0), ("TopMetal2", 2.0, 32.0), ("rppd", 2.0, 2.4)])
def test_metal_limits_are_the_kits(layer, width, limit):
    assert draw.metal_limit_ma(layer, width) == pytest.approx(limit)


def test_unknown_layer_has_no_limit():
    with pytest.raises(KeyError):
        draw.metal_limit_ma("Metal9", 1.0)


def table(*loads):
    d = draw.Drawing("t")
    for kind, args in loads:
        getattr(d, kind)(*args)
    return d


def test_strap_resistance_from_squares():
    d = table(("strap", ("s", "Metal2", 10.0, 1.0)))
    assert d.rows[0][2] == pytest.approx(10 * draw.RSQ["Metal2"])


@pytest.mark.parametrize("order", [0, 1])
def test_one_strap_over_its_limit_fails_in_either_order(order, capsys):
    over = ("strap", ("over", "Metal2", 10.0, 1.0, 3.0))       # 3 mA on 2 mA
    under = ("via", ("under", "Via1", 4, 1.0))                  # 1 mA on 1.6 mA
    loads = [over, under] if order == 0 else [under, over]
    assert table(*loads).report() is False
    out = capsys.readouterr().out
    assert "over " in out and "OVER" in out.split("over ")[-1].splitlines()[0]
    assert "OVER" not in out.split("under ")[-1].splitlines()[0]


def test_currents_under_the_limit_pass_and_small_ones_are_not_listed(capsys):
    d = table(("via", ("stack", "Via2", 3, 1.1)), ("strap", ("small", "Metal1", 5.0, 0.2, 0.15)))
    assert d.report() is True
    out = capsys.readouterr().out
    assert "stack" in out.split("against the kit's limit")[-1]
    assert "small" not in out.split("against the kit's limit")[-1]


def test_a_via_stack_with_no_cut_fails():
    with pytest.raises(AssertionError):
        table(("via", ("none", "Via1", 0, 1.0)))
