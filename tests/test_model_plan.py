import re
from pathlib import Path

import pytest

from model import band, decks

SETUP = decks.Setup(Path("header.spice"), Path("netlist.spice"))


def ac_points(text):
    return [float(value) for value in re.findall(r"^ac lin 1 (\S+) \S+$", text, re.MULTILINE)]


@pytest.mark.parametrize("lo", band.LO_POINTS)
def test_every_band_point_has_a_valid_plan(lo):
    decks.check_plan(decks.Frequencies(lo=lo))


def test_band_reaches_five_gigahertz_in_steps_of_200_mhz():
    assert band.LO_POINTS[0] == 800e6 and band.LO_POINTS[-1] == 5e9
    assert {b - a for a, b in zip(band.LO_POINTS, band.LO_POINTS[1:])} == {200e6}


def test_window_without_whole_lo_periods_fails():
    # 100 ns hold 240.5 periods of 2.405 GHz
    with pytest.raises(ValueError, match="periods of LO at 2.405 GHz"):
        decks.check_plan(decks.Frequencies(lo=2.405e9))


def test_tone_without_whole_periods_fails():
    with pytest.raises(ValueError, match="periods of tone 1"):
        decks.check_plan(decks.Frequencies(lo=2.4e9, intermediate=10.5e6))


def test_coarse_step_beyond_five_gigahertz_fails():
    decks.check_plan(decks.Frequencies(lo=5e9))
    with pytest.raises(ValueError, match="fewer than 40"):
        decks.check_plan(decks.Frequencies(lo=6e9))


def test_five_gigahertz_decks_sit_on_their_frequencies():
    plan = decks.Frequencies(lo=5e9)
    assert plan.rf == 5.01e9 and plan.second_tone == 5.03e9
    assert decks.rf_grid(plan) == "ac lin 5 5010000000 2.505e+10"

    (f1, f2), third, second = decks.third_order_frequencies(plan)
    assert third == {"im3": 5.05e9, "lo3": 15.05e9}
    assert second == {"difference": 20e6, "double_f2": 10.06e9, "double_f1": 10.02e9, "sum": 10.04e9}

    quad = decks.quad_linear(SETUP, 0.35, 0.95, plan)
    assert ac_points(quad) == [5e9]
    cycle = decks.quad_cycle(SETUP, 1.2e-3, 0.35, 0.9, 0.95, 0.36, plan)
    assert set(ac_points(cycle)) == {10e6, 5.01e9}
    assert "ac lin 5 10000000 50000000" in cycle

    twotone = decks.quad_twotone(SETUP, 1.2e-3, 0.35, 0.9, 0.95, 1e-4, complex(2e-3, 5e-3), plan)
    assert "tran 2p 1.5e-07 0 5e-12" in twotone
    assert "sin(0 0.2 5000000000 0 0 0)" in twotone
    assert "sin(0 0.0001 5010000000 0 0 90)" in twotone and "5030000000 0 0 {90 + ph2})" in twotone
