# ----------------------------------------------------------------------
# test_generator_rules.py  Bias generator sizing rules and figures
# ----------------------------------------------------------------------
import csv
import json
import math
from dataclasses import replace

import numpy
import pytest

from conftest import ROOT
from nickel_sizer import generator, generator_rules
from nickel_sizer.design import Size, load_design
from nickel_sizer.errors import SizerError
from nickel_sizer.generator import State
from nickel_sizer.kits import load_kit
from nickel_sizer.table import thermal_voltage
from nickel_sizer.targets import read_plan

DESIGN = ROOT / "designs" / "qmixer.toml"


@pytest.fixture(scope="module")
def plan():
    return read_plan(load_design(DESIGN), load_kit("sky130"))


# ---- Targets ----------------------------------------------------------------------
@pytest.mark.parametrize("key, value, words", [
    ("band", 1.0, "band must lie below 1"),
    ("trim_step", 0.125, "must lie below 1/8"),
    ("trim_range", 0.2917, "must be at most 7 steps"),
    ("k", 4.5, "k must be a whole number"),
    ("reference_ua", "0.64", "reference_ua must be a number"),
])
def test_garbled_generator_target_refused(key, value, words):
    design = load_design(DESIGN)
    design.data["generator"][key] = value
    with pytest.raises(SizerError, match=words):
        read_plan(design, load_kit("sky130"))


def test_trim_range_at_seven_steps_accepted():
    design = load_design(DESIGN)
    design.data["generator"]["trim_range"] = 0.2916
    assert read_plan(design, load_kit("sky130")).generator.trim_range == 0.2916


def test_missing_generator_target_refused():
    design = load_design(DESIGN)
    del design.data["generator"]["startup_us"]
    with pytest.raises(SizerError, match="generator.startup_us is missing"):
        read_plan(design, load_kit("sky130"))


# ---- Mirror counts ----------------------------------------------------------------
def test_mirror_counts_by_hand(plan):
    # A step of 1/24 puts 24 units at code 8, 16 of them fixed; 24 / 1.495 rounds to 16
    assert generator_rules.mirror_counts(1, plan.generator, 1.495) == (16, 16, 24, 8)
    assert generator_rules.mirror_counts(2, plan.generator, 1.495) == (32, 32, 48, 16)


def test_step_past_an_eighth_refused(plan):
    targets = replace(plan.generator, trim_step=0.126)
    with pytest.raises(SizerError, match="no fixed trim device"):
        generator_rules.mirror_counts(1, targets, 1.5)


# ---- Searches ---------------------------------------------------------------------
@pytest.mark.parametrize("need", [1, 2, 3, 7, 8, 9, 64])
def test_fewest_count_finds_the_edge(need):
    assert generator_rules.fewest_count(lambda count: "" if count >= need else "short",
                                        64, "device") == need


def test_fewest_count_past_its_bound_refused():
    with pytest.raises(SizerError, match="64 fingers still leave short"):
        generator_rules.fewest_count(lambda count: "" if count >= 65 else "short", 64, "device")


# ---- Threshold sigma ----------------------------------------------------------------
def test_device_sigma_by_hand():
    kit = load_kit("sky130")
    # 7.490 mV um of pair difference over sqrt(2) and sqrt(5 x 4.6 x 9 um2)
    expected = 7.490e-3 / math.sqrt(2) / math.sqrt(5 * 4.6 * 9)
    assert generator.sigma_vt(kit, Size(5.0, 4.6, 9), "nmos") == pytest.approx(expected, rel=1e-3)


def test_predicted_sigma_by_hand():
    kit = load_kit("sky130")
    sizes = load_design(DESIGN).sizes(kit)
    sizes["ref_n1"] = Size(5.0, 4.0, 4)
    sizes["ref_p"] = Size(5.0, 2.0, 16)
    slopes = {"mn1": 0.8, "mp2": -0.5}
    single_n = 7.490e-3 / math.sqrt(2) / math.sqrt(80.0)
    single_p = 15.315e-3 / math.sqrt(2) / math.sqrt(160.0)
    expected = math.hypot(0.8 * single_n, 0.5 * single_p)
    assert generator.predicted_sigma(kit, sizes, slopes) == pytest.approx(expected, rel=1e-3)


# ---- Slopes -----------------------------------------------------------------------
def nodes(nr, **others):
    values = {"nr": nr, "nb": 0.4, "pb": 0.3, "su": 0.0, "vb": 0.44, "vsw": 0.42, "sr": 0.0,
              "ts3": 0.599}
    values.update(others)
    return values


def test_shift_signs_raise_each_threshold():
    sizes = load_design(DESIGN).sizes(load_kit("sky130"))
    cases = generator.shift_cases(sizes)
    assert cases[0][1] == {}
    assert [shifts for _, shifts in cases[1:]] == [{"mn1": -1e-3}, {"mn2": -1e-3},
                                                   {"mp1": 1e-3}, {"mp2": 1e-3}]


def test_slopes_from_states():
    states = [State(nodes(0.0350), 0.0), State(nodes(0.03584), 0.0), State(nodes(0.03415), 0.0),
              State(nodes(0.03444), 0.0), State(nodes(0.03556), 0.0)]
    slopes = generator.slopes_of(states)
    assert slopes == pytest.approx({"mn1": 0.84, "mn2": -0.85, "mp1": -0.56, "mp2": 0.56}, rel=1e-6)


# ---- Settling ---------------------------------------------------------------------
def settle(levels, end=20e-6):
    time = numpy.linspace(0.0, end, 2001)
    values = numpy.zeros_like(time)
    for start, level in levels:
        values[time >= start] = level
    return generator.settle_time(time, values)


@pytest.mark.parametrize("excursion, expected", [(1.051, 12.01e-6), (1.049, 3e-6), (0.949, 12.01e-6)])
def test_settle_time_against_the_band(excursion, expected):
    found = settle([(1e-6, 0.5), (3e-6, 1.0), (12e-6, excursion), (12.01e-6, 1.0)])
    assert found == pytest.approx(expected, abs=1e-9)


def test_settle_time_of_a_dead_run_is_none():
    assert settle([(0.0, 0.0)]) is None


def test_garbled_startup_wave_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("0 0.1\nnot numbers\n")
    with pytest.raises(SizerError, match="could not be read"):
        generator.read_wave(tmp_path / "wave.txt")


def test_short_startup_wave_fails(tmp_path):
    numpy.savetxt(tmp_path / "wave.txt", numpy.array([[0.0, 0.0], [1e-6, 0.03]] * 10))
    with pytest.raises(SizerError, match="stopped at"):
        generator.read_wave(tmp_path / "wave.txt")


# ---- Shortfalls -----------------------------------------------------------------
class Sizing(generator_rules.Sizer):
    """The Sizer's checks without its ngspice runs."""

    def __init__(self, plan):
        self.kit, self.plan, self.targets = load_kit("sky130"), plan, plan.generator
        self.typical = plan.corners[0]


def corner_states(plan, ratios, **others):
    """One state a corner with v(nr) at the given ratio of UT ln K."""
    out = []
    for corner, ratio in zip(plan.corners, ratios):
        level = float(thermal_voltage(corner.temp)) * math.log(plan.generator.k)
        values = nodes(ratio * level, **others)
        values["pb"] = max(values["pb"], ratio * level + 0.2)
        out.append([State(values, 0.0)])
    return out


@pytest.mark.parametrize("ratios, short", [
    ([1.0, 0.901, 1.0, 1.0, 1.0], False),
    ([1.0, 0.899, 1.0, 1.0, 1.0], True),
    ([1.0, 1.0, 1.0, 1.0, 1.099], False),
    ([1.0, 1.0, 1.0, 1.0, 1.101], True),
])
def test_nominal_band_at_each_corner(plan, ratios, short):
    found = Sizing(plan).shortfalls(corner_states(plan, ratios), 0)
    assert bool(found) == short, found


@pytest.mark.parametrize("tt, sigma, short", [(1.01, 0.0299, False), (1.01, 0.0301, True),
                                              (0.99, 0.0299, False), (0.99, 0.0301, True)])
def test_band_under_mismatch_at_tt(plan, tt, sigma, short):
    found = Sizing(plan).shortfalls(corner_states(plan, [tt, 1.0, 1.0, 1.0, 1.0]), 0, sigma)
    assert bool(found) == short, found


def test_worst_corner_named_in_either_order(plan):
    first = Sizing(plan).shortfalls(corner_states(plan, [1.0, 0.85, 1.0, 1.0, 1.12]), 0)
    second = Sizing(plan).shortfalls(corner_states(plan, [1.0, 0.88, 1.0, 1.0, 1.15]), 0)
    assert "0.850 at ss_cold" in first
    assert "1.150 at ff_cold" in second


@pytest.mark.parametrize("step, short", [(-1e-3, False), (1e-3, True)])
def test_vsd_floor_of_mp1(plan, step, short):
    """nb 1 mV below or above VDD less 4 UT at every corner."""
    states = corner_states(plan, [1.0] * 5)
    for corner, (state,) in zip(plan.corners, states):
        state.nodes["nb"] = corner.vdd - 4 * float(thermal_voltage(corner.temp)) + step
    assert ("nb" in Sizing(plan).shortfalls(states, 0)) == short


@pytest.mark.parametrize("step, short", [(1e-3, False), (-1e-3, True)])
def test_vds_floor_of_mn2(plan, step, short):
    states = corner_states(plan, [1.0] * 5)
    for corner, (state,) in zip(plan.corners, states):
        state.nodes["pb"] = state.nodes["nr"] + 4 * float(thermal_voltage(corner.temp)) + step
    assert ("mn2 VDS" in Sizing(plan).shortfalls(states, 0)) == short


# ---- Solver figures ---------------------------------------------------------------
@pytest.fixture(scope="module")
def document(solved):
    return json.loads(solved["sizes"].read_text())


def test_every_generator_role_is_solved(document):
    for role in generator_rules.GENERATOR_ROLES:
        assert document["sizes"][role]["set_by"] == "solver (w, l, m)"


def test_generator_checks_hold_where_they_refuse(document):
    checks = [check for check in document["checks"] if check["refuses"]]
    assert checks
    assert all(check["margin"] >= 0 for check in checks), [
        (check["name"], check["corner"]) for check in checks if check["margin"] < 0]


def test_predicted_sigma_against_the_monte_carlo(document):
    """The solver's sigma of v(nr) beside the committed 64-sample run of
    nickel-sizer generator-mc at tt; a 64-sample sigma lies within about
    18 % of the true value at 95 %, so 25 % still catches a factor of sqrt(2)."""
    with open(ROOT / "doc" / "generator_mc" / "qmixer_sky130.csv") as handle:
        rows = {row["corner"]: row for row in csv.DictReader(
            line for line in handle if not line.startswith("#"))}
    for corner in ("tt", "ss_cold", "ff_hot"):
        predicted = document["bias_generator"]["corners"][corner]["sigma"]
        measured = float(rows[corner]["sigma"]) / float(rows[corner]["mean"])
        assert predicted == pytest.approx(measured, rel=0.25), corner


@pytest.mark.xfail(strict=True, reason="listed miss: at ss_cold the band under mismatch reaches "
                                       "0.129 of UT ln K in 64 samples, past the 0.10 band (R21)")
def test_band_under_mismatch_at_ss_cold(document):
    figures = document["bias_generator"]["corners"]["ss_cold"]
    assert abs(figures["ratio"] - 1) + 3 * figures["sigma"] <= 0.10


# ---- Checks of the sized generator ------------------------------------------------
def figures_at(plan, **changes):
    """Generator figures inside every limit at every corner, with changes at tt."""
    out = {}
    for corner in plan.corners:
        ut = float(thermal_voltage(corner.temp))
        level = ut * math.log(plan.generator.k)
        figures_ = {"ratio": 1.0, "sigma": 0.01, "kick_a": 1e-9, "startup_weak_s": 5e-6,
                    "nodes": nodes(level, nb=corner.vdd - 0.2, pb=level + 0.2,
                                   ts3=corner.vdd - 0.5 * ut)}
        if corner is plan.corners[0]:
            nodes_ = dict(figures_["nodes"], **changes.pop("nodes", {}))
            figures_.update(changes, nodes=nodes_)
        out[corner.name] = figures_
    return out


def refused_at_tt(plan, **changes):
    sizing = Sizing(plan)
    sizing.figures = figures_at(plan, **changes)
    return {check.name for check in sizing.checks()
            if check.corner == "tt" and check.refuses and check.margin < 0}


@pytest.mark.parametrize("changes, name", [
    ({"kick_a": 6.3e-9}, None), ({"kick_a": 6.5e-9}, "kick, running"),
    ({"startup_weak_s": 7.99e-6}, None), ({"startup_weak_s": 8.01e-6}, "start-up"),
    ({"startup_weak_s": None}, "start-up"),
    ({"ratio": 1.01, "sigma": 0.0299}, None), ({"ratio": 1.01, "sigma": 0.0301}, "band, mismatch"),
    ({"ratio": 0.99, "sigma": 0.0301}, "band, mismatch"),
])
def test_generator_check_just_past_its_limit(plan, changes, name):
    found = refused_at_tt(plan, **changes)
    assert found == ({name} if name else set())


@pytest.mark.parametrize("drop_ut, refused", [(0.99, False), (1.01, True)])
def test_trim_switch_drop_against_one_ut(plan, drop_ut, refused):
    corner = plan.corners[0]
    ut = float(thermal_voltage(corner.temp))
    found = refused_at_tt(plan, nodes={"ts3": corner.vdd - drop_ut * ut})
    assert ("trim switch drop" in found) == refused


def test_band_under_mismatch_is_reported_away_from_tt(plan):
    sizing = Sizing(plan)
    sizing.figures = figures_at(plan)
    sizing.figures["ss_cold"]["sigma"] = 0.05
    checks = [check for check in sizing.checks() if check.name == "band, mismatch"]
    cold = next(check for check in checks if check.corner == "ss_cold")
    assert cold.margin < 0 and not cold.refuses
    assert all(check.refuses == (check.corner == "tt") for check in checks)


# ---- Replica ----------------------------------------------------------------------
def test_replica_by_hand(plan):
    # 1.5 x 0.64 uA at 0.478 uA a 5 um finger is 10.04 um: two fingers of 5.02 um
    tail, switch = generator_rules.replica(load_kit("sky130"), plan, 0.478e-6, 0.35)
    assert (tail.m, tail.w, tail.l) == (2, 5.02, 0.35)
    assert (switch.m, switch.w, switch.l) == (2, 5.0, 0.35)


@pytest.mark.parametrize("density, refused", [(11.2e-6, False), (11.6e-6, True)])
def test_replica_narrower_than_a_finger_refused(plan, density, refused):
    """0.96 uA at 11.2 uA a 5 um finger is 0.429 um, just over the 0.42 um finger."""
    kit = load_kit("sky130")
    if refused:
        with pytest.raises(SizerError, match="gate bias: the replica needs"):
            generator_rules.replica(kit, plan, density, 0.35)
    else:
        assert generator_rules.replica(kit, plan, density, 0.35)[0].w >= 0.42
