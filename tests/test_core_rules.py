# ----------------------------------------------------------------------
# test_core_rules.py  Resistor, capacitor and search rules of the core
# ----------------------------------------------------------------------
import math
from dataclasses import replace

import pytest

from nickel_sizer import rules
from nickel_sizer.design import Size
from nickel_sizer.errors import SizerError
from nickel_sizer.kits import load_kit
from nickel_sizer.operating import Bias

# Two squares of 2 kohm each and a 100 ohm pair of heads at every width
SHEET = 2000.0
HEADS = 100.0


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


def rates_of(kit):
    return {width: (SHEET / width, HEADS) for width in kit.resistor_widths_um}


# ---- Resistors ---------------------------------------------------------------------
def test_resistor_takes_the_narrowest_single_segment(kit):
    size = rules.resistor_size(kit, rates_of(kit), 30000.0)
    assert (size.w, size.m) == (0.35, 1)
    assert size.l == pytest.approx((30000.0 - HEADS) / (SHEET / 0.35), abs=0.01)


def test_resistor_below_two_squares_takes_parallel_segments(kit):
    """1 kohm is half a square at 0.35 um; two squares a segment need five
    segments of 5 kohm, 0.86 um each."""
    size = rules.resistor_size(kit, rates_of(kit), 1000.0)
    assert (size.w, size.m) == (0.35, 5)
    assert size.l >= 2 * size.w
    assert (SHEET / size.w * size.l + HEADS) / size.m == pytest.approx(1000.0, rel=5e-3)


@pytest.mark.parametrize("ohms, shape", [(4060.0, (0.35, 2)), (4101.0, (0.35, 1))])
def test_resistor_two_square_limit(kit, ohms, shape):
    """Two squares are 4000 ohm and the heads at every width, so just below
    that one segment is short at 0.35 um and at 0.69 um, and two 0.35 um
    segments are taken."""
    size = rules.resistor_size(kit, rates_of(kit), ohms)
    assert (size.w, size.m) == shape


@pytest.mark.parametrize("extra, refused", [(-0.1, False), (0.1, True)])
def test_resistor_longest_segment_limit(kit, extra, refused):
    """A wider strip or more segments only lengthen a value, so one past the
    longest 0.35 um segment fits no listed width."""
    ohms = SHEET / 0.35 * (kit.resistor_max_l_um + extra) + HEADS
    if refused:
        with pytest.raises(SizerError, match="no listed width"):
            rules.resistor_size(kit, rates_of(kit), ohms)
    else:
        assert rules.resistor_size(kit, rates_of(kit), ohms).w == 0.35


@pytest.mark.parametrize("share, product", [(0.99, 1.38), (1.01, 1.40)])
def test_resistor_least_area_orders_by_width_times_segments(kit, share, product):
    """Area at a fixed value goes with (w m) squared, so a body area just past
    what 0.69 um by two segments gives takes 0.35 um by four."""
    ohms = 30000.0
    size = rules.resistor_size(kit, rates_of(kit), ohms)
    two = Size(0.69, round((ohms * 2 - HEADS) / (SHEET / 0.69), 2), 2)
    least = share * two.w * two.l * two.m
    found = rules.resistor_size(kit, rates_of(kit), ohms, least_area=least)
    assert found.w * found.m == pytest.approx(product)
    assert found.w * found.l * found.m >= least
    assert size.w * size.l * size.m < least


@pytest.mark.parametrize("ohms", [0.0, -5.0, math.nan])
def test_resistor_without_a_value_refused(kit, ohms):
    with pytest.raises(SizerError, match="not a resistance"):
        rules.resistor_size(kit, rates_of(kit), ohms)


def test_resistor_too_long_for_every_width_refused(kit):
    with pytest.raises(SizerError, match="no listed width"):
        rules.resistor_size(kit, rates_of(kit), 1e9)


def test_kit_without_resistor_rules_refused(kit, tmp_path):
    bare = replace(kit, resistor_widths_um=())
    with pytest.raises(SizerError, match="rules.resistor_widths_um"):
        rules.resistor_rates(bare, None, tmp_path)


# ---- Coupling capacitors ---------------------------------------------------------------
def test_coupling_fingers_hand_value():
    """20 fingers pass 0.75 of the swing, so the gate side holds a third of
    their capacitance; 0.8 of the swing needs four times that, 26.7 fingers."""
    assert rules.coupling_fingers(20, [0.75], 0.8, "lo_coupling") == 27


@pytest.mark.parametrize("ratios", [[0.75, 0.9], [0.9, 0.75]])
def test_coupling_fingers_worst_corner_in_either_order(ratios):
    assert rules.coupling_fingers(20, ratios, 0.8, "lo_coupling") == 27


@pytest.mark.parametrize("ratio, grows", [(0.799, True), (0.801, False)])
def test_coupling_fingers_limit(ratio, grows):
    assert (rules.coupling_fingers(20, [ratio], 0.8, "coupling") > 20) == grows


@pytest.mark.parametrize("ratio", [0.0, 1.0, math.nan, -0.2])
def test_coupling_garbled_ratio_refused(ratio):
    with pytest.raises(SizerError, match="swing ratio"):
        rules.coupling_fingers(20, [0.8, ratio], 0.8, "coupling")


@pytest.mark.parametrize("fraction", [0.0, 1.0])
def test_coupling_fraction_out_of_reach_refused(fraction):
    with pytest.raises(SizerError, match="cannot be met"):
        rules.coupling_fingers(20, [0.8], fraction, "coupling")


# ---- Bias resistors ---------------------------------------------------------------------
class Targets:
    settle = 150e-9
    corner_ratio = 10.0
    f_lo = 1571.65e6
    f_if = 4.3e6


class Plan:
    targets = Targets()


def bias_at(rl, lo_cap, gate_ratio):
    return Bias(vb=0.4, vsw=0.4, sr=0.0, nr=0.03, bias_current=0.0, block_current=0.0, rl=rl,
                rr=5e4, rk=3e3, rb=1e3, gate_ratio=gate_ratio, rf_ratio=0.8, lo_cap=lo_cap,
                rf_cap=2e-12)


def test_bias_resistor_range_hand_value():
    """2 pF at 0.8 is a 2.5 pF node. 30 ns at 4.61 time constants is 6.51 ns,
    2.61 kohm; the corner at f_LO / 10 needs 405 ohm."""
    least, greatest = rules.bias_resistor_range(Plan(), [bias_at(30e3, 2e-12, 0.8)], "lo_bias_res")
    assert greatest == pytest.approx(30e-9 / math.log(100) / 2.5e-12, rel=1e-9)
    assert greatest == pytest.approx(2606, rel=1e-3)
    assert least == pytest.approx(10 / (2 * math.pi * 1571.65e6 * 2.5e-12), rel=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_bias_resistor_range_worst_corner_in_either_order(order):
    """Behind tt, a corner with the resistor 15 % high and a larger node sets
    the settling bound and one with a smaller node the corner bound."""
    others = [bias_at(34.5e3, 2.4e-12, 0.8), bias_at(25.5e3, 1.6e-12, 0.8)]
    corners = [bias_at(30e3, 2e-12, 0.8)] + (others if order == 0 else others[::-1])
    least, greatest = rules.bias_resistor_range(Plan(), corners, "lo_bias_res")
    slow = 2.4e-12 / 0.8 * 34.5 / 30
    fast = 1.6e-12 / 0.8 * 25.5 / 30
    assert greatest == pytest.approx(30e-9 / math.log(100) / slow, rel=1e-9)
    assert least == pytest.approx(10 / (2 * math.pi * 1571.65e6 * fast), rel=1e-9)


@pytest.mark.parametrize("share, margin_sign", [(0.99, 1), (1.01, -1)])
def test_settling_check_limit(share, margin_sign):
    biases = [bias_at(30e3, 2e-12, 0.8)]
    _, greatest = rules.bias_resistor_range(Plan(), biases, "lo_bias_res")

    class Corner:
        name = "tt"

    plan = Plan()
    plan.corners = (Corner(),)
    checks = rules.bias_checks(plan, biases, {"lo_bias_res": share * greatest, "bias_res": 100.0})
    settling = [check for check in checks if check.name == "settling"
                and check.device.startswith("switch")]
    assert len(settling) == 1
    assert math.copysign(1, settling[0].margin) == margin_sign


# ---- Searches ------------------------------------------------------------------------------
@pytest.mark.parametrize("need", [2, 6, 14, 30])
def test_fewest_finds_the_least_met_count(need):
    calls = []

    def shortfalls(count):
        calls.append(count)
        return {} if count >= need else {"tt": "short"}

    assert rules.fewest(shortfalls, 2, 200, "the switch", "the area row") == need
    assert max(calls) < 4 * need


def test_fewest_ignores_a_far_count_that_leaves_the_tables():
    """Past 40 fingers the node leaves the tables, which a top-down search
    would have taken for a block that never meets its need."""
    def shortfalls(count):
        return {} if 8 <= count <= 40 else {"tt": "short"}

    assert rules.fewest(shortfalls, 2, 500, "the switch", "the area row") == 8


@pytest.mark.parametrize("most, refused", [(9, True), (10, False)])
def test_fewest_refused_by_the_area(most, refused):
    def shortfalls(count):
        return {} if count >= 10 else {"ss_cold": "12 mV of lift"}

    if refused:
        with pytest.raises(rules.Refusal, match=r"^area: the lift device needs more than the 9"):
            rules.fewest(shortfalls, 2, most, "the lift device", "the area row")
    else:
        assert rules.fewest(shortfalls, 2, most, "the lift device", "the area row") == 10


def test_even_fingers_round_to_pairs():
    assert [rules.even_fingers(value) for value in (0.2, 2.9, 3.1, 19.0, 21.2)] == [2, 2, 4, 20, 22]
