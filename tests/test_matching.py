# ----------------------------------------------------------------------
# test_matching.py  Imbalance from mismatch, and its gate area
# ----------------------------------------------------------------------
import math

import pytest

from nickel_sizer import matching
from nickel_sizer.errors import SizerError

COEFFICIENTS = {role: matching.Coefficients(7.72, 0.0) for role in matching.CHANNEL_COUNTS}


def groups(switch_area=21.0, transconductor_area=28.0):
    return [matching.Group("transconductor", 4, -5.0, 25.0, transconductor_area),
            matching.Group("switch", 2, -1.0, 10.0, switch_area),
            matching.Group("lift", 2, -0.1, 10.0, 60.0)]


# ---- Hand values --------------------------------------------------------------
# One device: (7.72 mV um)^2 / 2 = 2.980e-5 V2 um2. Weights, two channels:
# transconductor 2 x 4 x 25 x 2.980e-5 = 5.960e-3, switch 2 x 2 x 1 x 2.980e-5
# = 1.192e-4, lift 2 x 2 x 0.01 x 2.980e-5 = 1.192e-6 (V2 um2 per V2).
# Over their areas 28, 21 and 60 um2 they add to 2.1856e-4, so sigma is
# 8.6859 x sqrt(2.1856e-4) = 0.1284 dB.
def test_sigma_matches_hand_value():
    assert matching.sigma_db(groups(), COEFFICIENTS) == pytest.approx(0.1284, rel=0.005)


def test_resistor_variance_is_relative():
    """A leg of 26.3 um2 at A_R 6.56 %um (a pair) draws 0.905 % alone; at a
    slope of 0.4, two legs a channel and two channels give 8.6859 x 0.4 x
    2 x 0.905 % = 0.0629 dB."""
    coefficients = {"load": matching.Relative(6.56)}
    leg = matching.Group("load", 2, 0.4, math.nan, 26.3)
    assert matching.sigma_db([leg], coefficients) == pytest.approx(0.0629, rel=0.005)


def test_current_factor_adds_through_gm_id():
    """A_beta of 12.5 %um at gm/ID 25 /V counts as 5 mV um of threshold."""
    plain = matching.unit_variance(matching.Coefficients(7.72, 0.0), 25.0)
    both = matching.unit_variance(matching.Coefficients(7.72, 12.5), 25.0)
    assert both - plain == pytest.approx((5e-3) ** 2 / 2, rel=1e-9)


# Budget for 0.3 dB: (0.1 / 8.6859)^2 = 1.32546e-4, less the lift's 1.99e-8.
# Free optimum: sum sqrt(k n) = sqrt(5.960e-3 x 8) + sqrt(1.192e-4 x 4)
# = 0.24019, so A = sqrt(k / n) x 0.24019 / B: 49.47 um2 and 9.894 um2.
def test_target_areas_free_optimum():
    areas = matching.target_areas(groups(switch_area=5.0), COEFFICIENTS, 0.3)
    assert areas["transconductor"] == pytest.approx(49.47, rel=0.005)
    assert areas["switch"] == pytest.approx(9.894, rel=0.005)


# A switch of 21 um2 lies above its share and keeps it; the transconductor
# takes 5.960e-3 / (1.32526e-4 - 1.192e-4 / 21) = 46.98 um2.
def test_target_areas_hold_a_larger_switch():
    areas = matching.target_areas(groups(), COEFFICIENTS, 0.3)
    assert areas["switch"] == 21.0
    assert areas["transconductor"] == pytest.approx(46.98, rel=0.005)


def test_transconductor_need_below_its_area_is_reported():
    areas = matching.target_areas(groups(transconductor_area=200.0), COEFFICIENTS, 0.3)
    assert areas["transconductor"] == pytest.approx(46.98, rel=0.005)


@pytest.mark.parametrize("scale, meets", [(0.99, False), (1.01, True)])
def test_just_past_the_target(scale, meets):
    areas = matching.target_areas(groups(), COEFFICIENTS, 0.3)
    sized = {role: area * (scale if role == "transconductor" else 1.0)
             for role, area in areas.items()}
    three_sigma = matching.SIGMAS * matching.sigma_db(groups(), COEFFICIENTS, sized)
    assert (three_sigma <= 0.3) is meets


def test_groups_in_either_order_give_the_same_areas():
    forward = matching.target_areas(groups(switch_area=5.0), COEFFICIENTS, 0.3)
    backward = matching.target_areas(list(reversed(groups(switch_area=5.0))), COEFFICIENTS, 0.3)
    assert forward == pytest.approx(backward)


# With the loads sized too (A_R 6.56 %um, slope 0.4) the loads' weight is
# 2 x 2 x 0.16 x (6.56e-2)^2 / 2 = 1.3772e-3. At 0.5 dB the budget is
# 3.6817e-4; with the transconductor held at 28 um2 and the switch at
# 21 um2 the loads take 1.3772e-3 / (3.6817e-4 - 2.1286e-4 - 5.676e-6)
# = 9.20 um2.
def test_target_areas_size_the_loads_from_what_is_left():
    coefficients = dict(COEFFICIENTS, load=matching.Relative(6.56))
    with_loads = groups() + [matching.Group("load", 2, 0.4, math.nan, 1.0)]
    areas = matching.target_areas(with_loads, coefficients, 0.5,
                                  floors=("transconductor", "switch", "load"),
                                  sized_roles=("transconductor", "switch", "load"))
    assert areas["transconductor"] == 28.0 and areas["switch"] == 21.0
    assert areas["load"] == pytest.approx(9.20, rel=0.01)


def test_target_spent_by_unsized_groups_is_refused():
    heavy = [matching.Group("lift", 2, -50.0, 10.0, 1.0)] + groups()[:2]
    with pytest.raises(SizerError, match="not sized for matching"):
        matching.target_areas(heavy, COEFFICIENTS, 0.3)


@pytest.mark.parametrize("target", [0.0, -0.3, math.nan])
def test_target_must_be_positive(target):
    with pytest.raises(SizerError):
        matching.target_areas(groups(), COEFFICIENTS, target)


def test_missing_sized_group_is_refused():
    with pytest.raises(SizerError, match="switch"):
        matching.target_areas([groups()[0]], COEFFICIENTS, 0.3)


def test_zero_area_is_refused():
    with pytest.raises(SizerError, match="not positive"):
        matching.sigma_db(groups(transconductor_area=0.0), COEFFICIENTS)


# ---- Length from area ------------------------------------------------------------
LENGTHS = (0.35, 0.5, 0.7, 1.0, 1.4, 2.0)
WIDTH = 5.0


def square_law(length):
    """At a fixed gm/ID and current W/L is fixed (here 20 L/um fingers of
    5 um), so the gate area goes as 100 L^2."""
    return int(round(20.0 * length))


def test_tighter_target_gives_longer_length_by_square_root():
    """14 fingers of 5 um at 0.7 um give 49 um2; half the imbalance needs four
    times the area, 196 um2, which 28 fingers at 1.4 um give."""
    assert matching.length_and_fingers(LENGTHS, square_law, WIDTH, 49.0) == (0.7, 14)
    assert matching.length_and_fingers(LENGTHS, square_law, WIDTH, 4 * 49.0) == (1.4, 28)


def test_just_above_a_length_adds_fingers():
    """49.1 um2: 1.0 um gives 100 um2 at its 20 fingers, and 0.7 um with 15
    fingers gives 52.5 um2, so the shorter length is kept."""
    assert matching.length_and_fingers(LENGTHS, square_law, WIDTH, 49.1) == (0.7, 15)


def test_added_fingers_come_in_whole_steps():
    """49.1 um2 at 0.7 um needs 15 fingers, so pairs give 16 (56 um2)."""
    assert matching.length_and_fingers(LENGTHS, square_law, WIDTH, 49.1, step=2) == (0.7, 16)


def test_just_below_a_length_keeps_it():
    """48.9 um2: 0.7 um gives 49 um2, and 0.5 um would need 20 fingers (50 um2)."""
    assert matching.length_and_fingers(LENGTHS, square_law, WIDTH, 48.9) == (0.7, 14)


def test_shortest_length_needs_no_choice():
    assert matching.length_and_fingers(LENGTHS, square_law, WIDTH, 1.0) == (0.35, 7)


def test_length_beyond_the_tables_is_refused():
    with pytest.raises(SizerError, match="longest length"):
        matching.length_and_fingers(LENGTHS, square_law, WIDTH, 401.0)


def test_lengths_in_any_order():
    assert matching.length_and_fingers(tuple(reversed(LENGTHS)), square_law, WIDTH, 49.0) == (0.7, 14)


# ---- Slope from a common shift ----------------------------------------------------
def test_common_shift_slope_per_device():
    """A channel whose gain goes as exp(-20 dV) over four devices: -5 /V each."""
    slope = matching.common_shift_gain(lambda shift: math.exp(-20 * shift["transconductor"]),
                                       "transconductor")
    assert slope == pytest.approx(-5.0, rel=1e-6)


def test_common_shift_refuses_a_dead_channel():
    with pytest.raises(SizerError, match="not positive"):
        matching.common_shift_gain(lambda shift: 0.0, "switch")
