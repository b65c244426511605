# ----------------------------------------------------------------------
# test_area.py  Area estimate against the drawn mixer
# ----------------------------------------------------------------------
import dataclasses
import math
import subprocess
import sys
import time
from pathlib import Path

import pytest

from nickel_sizer import area
from nickel_sizer.area_trials import draw, errors_pct, load_cases, write_trial
from nickel_sizer.design import ROLES, Size
from nickel_sizer.errors import SizerError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "area_trials.toml"
TRIALS = load_cases(CASES)
TODAY = next(trial for trial in TRIALS if trial.name == "today")
POINT = next(trial for trial in TRIALS if trial.name == "point")
RULES = area.layout_rules("sky130")

# The single row widths that every block had before they were chosen
FIXED = {"lo_widths_um": [11.0], "cap_widths_um": [70.0], "centre_widths_um": [75.0]}

# One grid step on each side of the outline
RESIDUAL_UM = 0.005


def sized(changes, base=None):
    sizes = dict(TODAY.sizes if base is None else base)
    for role, change in changes.items():
        sizes[role] = dataclasses.replace(sizes[role], **change)
    return sizes


def estimate(changes=None, base=None, candidates=None):
    return area.estimate(sized(changes or {}, base), "sky130", candidates)


def group_area(result, name):
    group = result.group(name)
    return group.width_um * group.height_um


# ---- The drawn block --------------------------------------------------------
def test_today_is_the_drawn_block():
    result = estimate()
    assert result.width_um == pytest.approx(147.76, abs=RESIDUAL_UM)
    assert result.height_um == pytest.approx(201.94, abs=RESIDUAL_UM)
    assert result.area_um2 == pytest.approx(29439, abs=RESIDUAL_UM * (147.76 + 201.94) * 2)


def test_area_is_the_drawn_shapes_inside_the_outline():
    result = estimate()
    assert result.inset_um == RULES["drawn_inset_um"]
    assert result.area_um2 == pytest.approx((result.width_um - 2 * result.inset_um) * result.height_um)


def test_shares_are_the_groups_of_the_outline():
    result = estimate()
    names = [group.name for group in result.groups]
    assert names == ["load", "quad", "switch", "lo_a", "lo_res", "lo_b",
                     "res", "vdd_well", "sense", "cap_p", "cap_n", "pb_well", "nmos"]
    assert all(group.share > 0 for group in result.groups)
    assert 0.5 < sum(group.share for group in result.groups) < 1
    for group in result.groups:
        assert group.share == pytest.approx(group.count * group.width_um * group.height_um
                                            / result.area_um2)


# ---- Growth ---------------------------------------------------------------
@pytest.mark.parametrize("role, change, group", [
    ("transconductor", {"m": 40, "l": 1.0}, "quad"),
    ("switch", {"m": 32}, "switch"),
    ("lift", {"m": 96}, "switch"),
    ("lift", {"l": 1.0, "m": 32}, "switch"),
    ("load", {"l": 60.0}, "load"),
    ("load", {"w": 2.85, "m": 6}, "load"),
    ("lo_coupling", {"m": 64}, "lo_a"),
    ("coupling", {"w": 5.0, "l": 5.0, "m": 96}, "cap_p"),
    ("lo_bias_res", {"w": 2.85, "l": 40.0, "m": 8}, "lo_res"),
    ("bias_res", {"w": 2.85, "l": 40.0, "m": 8}, "res"),
])
def test_a_grown_group_grows_the_estimate(role, change, group):
    before = estimate()
    after = estimate({role: change})
    assert group_area(after, group) > group_area(before, group)
    assert after.area_um2 > before.area_um2


# Two LO capacitor fingers a row: 31 and 32 fill 16 rows, 33 takes a 17th,
# which puts the channel column past the centre column.
def test_a_row_just_past_the_lo_tier_grows_the_block():
    rows = estimate({"lo_coupling": {"m": 32}})
    assert estimate({"lo_coupling": {"m": 31}}).height_um == rows.height_um
    past = estimate({"lo_coupling": {"m": 33}})
    assert past.group("lo_a").height_um > rows.group("lo_a").height_um
    assert past.channel.lower_um > past.centre.lower_um
    assert past.height_um == pytest.approx(rows.height_um + past.channel.lower_um - rows.centre.lower_um)


# ---- Greatest and least, in both orders -------------------------------------
def outline_of(result):
    width = 2 * RULES["edge_um"] + 2 * result.channel.width_um + 2 * RULES["group_gap_um"] \
        + result.centre.width_um
    height = 3 * RULES["band_um"] + max(result.channel.top_um, result.centre.top_um) \
        + max(result.channel.lower_um, result.centre.lower_um)
    return width, height


def test_lower_height_is_the_taller_column_in_both_orders():
    centre_taller = estimate()
    channel_taller = estimate({"lo_coupling": {"m": 40}})
    assert centre_taller.centre.lower_um > centre_taller.channel.lower_um
    assert channel_taller.channel.lower_um > channel_taller.centre.lower_um
    for result in (centre_taller, channel_taller):
        assert (result.width_um, result.height_um) == pytest.approx(outline_of(result), abs=RESIDUAL_UM)
    assert channel_taller.height_um > centre_taller.height_um


def test_top_band_is_the_taller_column_in_both_orders():
    load_taller = estimate()
    centre_taller = estimate({"load": {"l": 1.0}, "bias_res": {"l": 40.0}})
    assert load_taller.channel.top_um > load_taller.centre.top_um
    assert centre_taller.centre.top_um > centre_taller.channel.top_um
    for result in (load_taller, centre_taller):
        assert (result.width_um, result.height_um) == pytest.approx(outline_of(result), abs=RESIDUAL_UM)


# The LO tier sets today's channel width. Fourteen 2.85 um load segments
# (six a leg and two dummies) with 0.48 um gaps and the ring margins make
# 47.74 um, which is wider.
def test_channel_width_is_the_widest_tier_in_both_orders():
    lo_wider = estimate()
    lo_tier = sum(lo_wider.group(name).width_um for name in ("lo_a", "lo_res", "lo_b")) \
        + 2 * RULES["group_gap_um"]
    assert lo_wider.channel.width_um == pytest.approx(lo_tier)
    load_wider = estimate({"load": {"w": 2.85, "m": 6}})
    inside = RULES["ring_outside_um"] + RULES["ring_clearance_um"]
    load = 14 * 2.85 + 13 * RULES["resistor_gap_um"] + 2 * inside
    assert load == pytest.approx(47.74)
    assert load_wider.channel.width_um == pytest.approx(load)
    assert load_wider.channel.width_um > lo_tier


def test_centre_width_is_the_widest_tier_in_both_orders():
    caps_wider = estimate(candidates=FIXED)
    band_wider = estimate({"bias_res": {"w": 2.85, "m": 8}}, candidates=FIXED)
    assert caps_wider.centre.width_um == pytest.approx(caps_wider.group("cap_p").width_um)
    band = sum(band_wider.group(name).width_um for name in ("res", "vdd_well", "sense")) \
        + 2 * RULES["group_gap_um"]
    assert band_wider.centre.width_um == pytest.approx(band)
    assert band > caps_wider.centre.width_um


# The resistor row is as tall as its longest segment: the bias resistors
# or the reference resistor between them.
def test_resistor_row_takes_the_longer_segment_in_both_orders():
    reference = TODAY.sizes["ref_res"].l
    body = RULES["head_um"] * 2 + 2 * (RULES["ring_outside_um"] + RULES["ring_clearance_um"])
    shorter = estimate({"bias_res": {"l": 0.7}})
    longer = estimate({"bias_res": {"l": 40.0}})
    assert shorter.group("res").height_um == pytest.approx(body + reference - RULES["body_short_um"])
    assert longer.group("res").height_um == pytest.approx(body + 40.0 - RULES["body_short_um"])


# A quad a little wider than the LO tier widens the column, and one much
# wider takes a second pair of rows.
def test_quad_takes_the_smaller_outline_in_both_orders():
    today = estimate()
    widened = estimate({"transconductor": {"m": 24}})
    stacked = estimate({"transconductor": {"m": 28}})
    assert widened.group("quad").height_um == today.group("quad").height_um
    assert widened.channel.width_um > today.channel.width_um
    assert stacked.group("quad").height_um > 2 * today.group("quad").height_um - 1e-9
    assert stacked.channel.width_um == today.channel.width_um
    assert stacked.area_um2 > widened.area_um2


# ---- Row widths ---------------------------------------------------------------
def trial_named(name):
    return next(trial for trial in TRIALS if trial.name == name)


def chosen(result, key):
    return getattr(result.widths, area.WIDTH_CHOICES[key])


# Two candidates of one list whose blocks differ in area, and the one that
# wins: the narrower in some cases and the wider in the others.
@pytest.mark.parametrize("name, key, widths, wins", [
    ("point", "lo_widths_um", (11.0, 16.5), 11.0),
    ("long", "lo_widths_um", (11.0, 16.5), 16.5),
    ("long", "cap_widths_um", (70.0, 75.0), 70.0),
    ("point_rf33", "cap_widths_um", (70.0, 75.0), 75.0),
    ("point", "centre_widths_um", (75.0, 110.0), 75.0),
    ("small", "centre_widths_um", (75.0, 110.0), 110.0),
])
def test_choice_takes_the_least_area_in_both_orders(name, key, widths, wins):
    sizes = trial_named(name).sizes
    alone = [area.estimate(sizes, "sky130", {key: [width]}) for width in widths]
    assert alone[0].area_um2 != pytest.approx(alone[1].area_um2)
    least = min(alone, key=lambda result: result.area_um2)
    assert chosen(least, key) == wins
    for order in (widths, widths[::-1]):
        result = area.estimate(sizes, "sky130", {key: list(order)})
        assert chosen(result, key) == wins
        assert (result.width_um, result.height_um, result.area_um2) == \
            (least.width_um, least.height_um, least.area_um2)


# 30 RF fingers take two rows of 15 in 70 um and in 75 um alike, and the
# odd trial's five LO fingers of 5 um take rows of 3 and 2 in 16.5 um and
# in 21.5 um alike.
@pytest.mark.parametrize("name, key, widths", [
    ("point", "cap_widths_um", (70.0, 75.0)),
    ("odd", "lo_widths_um", (16.5, 21.5)),
])
def test_a_tie_goes_to_the_narrower_rows_in_both_orders(name, key, widths):
    sizes = trial_named(name).sizes
    alone = [area.estimate(sizes, "sky130", {key: [width]}) for width in widths]
    assert alone[0].area_um2 == alone[1].area_um2
    for order in (widths, widths[::-1]):
        assert chosen(area.estimate(sizes, "sky130", {key: list(order)}), key) == min(widths)


# No arrangement of the kit's lists, tried alone, is smaller than the one
# chosen, and among equal ones the tie rule picks it.
@pytest.mark.parametrize("name", ["point", "point_rf33", "long", "small", "largest"])
def test_choice_is_the_least_of_every_arrangement(name):
    sizes = trial_named(name).sizes
    result = area.estimate(sizes, "sky130")
    tried = []
    for lo_width in RULES["lo_widths_um"]:
        for cap_width in RULES["cap_widths_um"]:
            for centre_width in RULES["centre_widths_um"]:
                alone = area.estimate(sizes, "sky130", {"lo_widths_um": [lo_width],
                                                        "cap_widths_um": [cap_width],
                                                        "centre_widths_um": [centre_width]})
                tried.append((round(alone.area_um2, 6), alone.width_um,
                              lo_width, cap_width, centre_width))
    assert len(tried) == 60
    best = min(tried)
    assert result.area_um2 == pytest.approx(best[0], abs=1e-6)
    assert (result.widths.lo_width_um, result.widths.cap_width_um,
            result.widths.centre_width_um) == best[2:]


def test_fixed_widths_give_the_blocks_of_before():
    point = area.estimate(POINT.sizes, "sky130", FIXED)
    rf33 = area.estimate(trial_named("point_rf33").sizes, "sky130", FIXED)
    assert (point.width_um, point.height_um) == pytest.approx((138.92, 203.65), abs=RESIDUAL_UM)
    assert (rf33.width_um, rf33.height_um) == pytest.approx((138.92, 229.65), abs=RESIDUAL_UM)


# 33 RF fingers take a third row in 70 um, 26 um taller in the centre
# column. In 75 um they keep two rows, of 17 and 16.
def test_rf_row_widens_rather_than_adding_a_row():
    point = area.estimate(POINT.sizes, "sky130")
    rf33 = area.estimate(trial_named("point_rf33").sizes, "sky130")
    before = area.estimate(trial_named("point_rf33").sizes, "sky130", FIXED)
    assert rf33.widths.cap_width_um == 75.0
    assert rf33.height_um == point.height_um
    assert rf33.group("cap_p").height_um == point.group("cap_p").height_um
    assert rf33.area_um2 < before.area_um2 - 2000


# 34 LO fingers take 17 rows of two beside the centre column, and 35 or 36
# take 18, which stand past it. Three fingers a row would widen both
# channel columns by more than the extra row costs, so 11 um stays.
def test_lo_rows_past_the_centre_column_keep_two_fingers():
    point = area.estimate(POINT.sizes, "sky130")
    lo34 = area.estimate(trial_named("point_lo34").sizes, "sky130")
    lo35 = estimate({"lo_coupling": {"m": 35}}, base=POINT.sizes)
    lo36 = area.estimate(trial_named("point_lo36").sizes, "sky130")
    assert (lo34.width_um, lo34.height_um) == (point.width_um, point.height_um)
    assert (lo35.width_um, lo35.height_um) == (lo36.width_um, lo36.height_um)
    assert lo35.height_um > lo34.height_um
    assert lo34.channel.lower_um < lo34.centre.lower_um
    assert lo36.channel.lower_um > lo36.centre.lower_um
    assert lo36.widths.lo_width_um == 11.0
    wider = area.estimate(trial_named("point_lo36").sizes, "sky130", {"lo_widths_um": [16.5]})
    assert wider.area_um2 > lo36.area_um2


@pytest.mark.parametrize("candidates, message", [
    ({"lo_widths_um": []}, "layout.lo_widths_um must be a list of one or more positive widths"),
    ({"lo_widths_um": 11.0}, "layout.lo_widths_um must be a list"),
    ({"cap_widths_um": [70.0, "75"]}, "layout.cap_widths_um must be a list"),
    ({"cap_widths_um": [70.0, 0.0]}, "layout.cap_widths_um must be a list"),
    ({"centre_widths_um": [75.0, math.inf]}, "layout.centre_widths_um must be a list"),
    ({"centre_widths_um": [75.0, None]}, "layout.centre_widths_um must be a list"),
    ({"centre_widths_um": [75.0, 85.0, 75.0]}, "layout.centre_widths_um repeats a width"),
    ({"cap_width_um": [70.0]}, "cap_width_um is not a list of candidate widths"),
])
def test_garbled_candidates_fail(candidates, message):
    with pytest.raises(SizerError, match=message):
        area.estimate(TODAY.sizes, "sky130", candidates)


# The solver calls the estimate about a hundred times a sizing. The best of
# five runs is timed, so that a busy machine does not fail the test.
@pytest.mark.parametrize("trial", [pytest.param(trial, id=trial.name) for trial in TRIALS])
def test_estimate_takes_under_30_ms(trial):
    times = []
    for _ in range(5):
        start = time.perf_counter()
        area.estimate(trial.sizes, "sky130")
        times.append(time.perf_counter() - start)
    assert min(times) < 0.030


# ---- Refusals ---------------------------------------------------------------
def test_missing_role_fails():
    sizes = dict(TODAY.sizes)
    del sizes["lift"]
    with pytest.raises(SizerError, match="role lift has no size"):
        area.estimate(sizes, "sky130")


@pytest.mark.parametrize("size", [
    Size(5.0, 0.35, 0), Size(-5.0, 0.35, 16), Size(5.0, math.nan, 16), Size(5.0, 0.35, 2.5),
    {"w": 5.0, "l": 0.35}, {"w": "5", "l": 0.35, "m": 16}, {"w": 5.0, "l": 0.35, "m": True}, None,
])
def test_garbled_size_fails(size):
    sizes = dict(TODAY.sizes, transconductor=size)
    with pytest.raises(SizerError, match="role transconductor needs"):
        area.estimate(sizes, "sky130")


def test_sizes_that_are_no_mapping_fail():
    with pytest.raises(SizerError, match="map each role"):
        area.estimate(list(TODAY.sizes.values()), "sky130")


def test_made_up_kit_fails():
    with pytest.raises(SizerError, match="unknown kit 'nokit'"):
        area.estimate(TODAY.sizes, "nokit")


def test_kit_without_layout_fails_by_name():
    with pytest.raises(SizerError, match="kit sg13g2: .*no \\[layout\\] section"):
        area.estimate(TODAY.sizes, "sg13g2")


def test_kit_object_is_taken():
    from nickel_sizer.kits import load_kit
    assert area.estimate(TODAY.sizes, load_kit("sky130")).area_um2 == estimate().area_um2


def kit_file(tmp_path, text):
    path = tmp_path / "sky130.toml"
    path.write_text(text)
    return path.parent


def toml_value(value):
    if isinstance(value, tuple):
        return "[" + ", ".join(str(item) for item in value) + "]"
    return str(value)


def layout_section(drop=None, change=None, extra=""):
    lines = ["[layout]"]
    for key, value in RULES.items():
        if key == drop:
            continue
        lines.append(f"{key} = {change[1] if change and change[0] == key else toml_value(value)}")
    return "\n".join(lines) + "\n" + extra


def test_layout_rules_read_from_a_kit_file(tmp_path):
    assert area.layout_rules("sky130", folder=kit_file(tmp_path, layout_section())) == RULES


@pytest.mark.parametrize("text, message", [
    (layout_section(drop="band_um"), "missing key layout.band_um"),
    (layout_section(change=("band_um", "-3.0")), "layout.band_um must be a positive number"),
    (layout_section(change=("band_um", '"wide"')), "layout.band_um must be a positive number"),
    (layout_section(change=("vdd_well_lanes", "19.5")), "layout.vdd_well_lanes must be a whole number"),
    (layout_section(extra="band_width_um = 3.0\n"), "layout.band_width_um is not a layout rule"),
    (layout_section(drop="cap_widths_um"), "missing key layout.cap_widths_um"),
    (layout_section(extra="cap_width_um = 70.0\n"), "layout.cap_width_um is not a layout rule"),
    (layout_section(change=("lo_widths_um", "[]")), "layout.lo_widths_um must be a list of one or more"),
    (layout_section(change=("lo_widths_um", "11.0")), "layout.lo_widths_um must be a list of one or more"),
    (layout_section(change=("cap_widths_um", '[70.0, "75"]')), "layout.cap_widths_um must be a list"),
    (layout_section(change=("cap_widths_um", "[70.0, -75.0]")), "layout.cap_widths_um must be a list"),
    (layout_section(change=("centre_widths_um", "[75.0, nan]")), "layout.centre_widths_um must be a list"),
    (layout_section(change=("centre_widths_um", "[75.0, true]")), "layout.centre_widths_um must be a list"),
    (layout_section(change=("centre_widths_um", "[75.0, 85.0, 75]")), "layout.centre_widths_um repeats"),
])
def test_bad_layout_rules_fail(tmp_path, text, message):
    with pytest.raises(SizerError, match=message):
        area.layout_rules("sky130", folder=kit_file(tmp_path, text))


def test_draw_script_refuses_without_the_rules(tmp_path):
    script = tmp_path / "bare.tcl"
    script.write_text(f"source {ROOT / 'layout' / 'magic' / 'draw.tcl'}\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no layout rules; read sizes.tcl first" in result.stderr


def test_command_prints_the_estimate(tmp_path):
    write_trial(TODAY, CASES, tmp_path)
    result = subprocess.run([sys.executable, "-m", "nickel_sizer.cli", "area", str(tmp_path / "sizes.json"),
                             "--kit", "sky130"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "qmixer: 147.76 x 201.94 um, 29439 um2 drawn, estimated on sky130"
    result = subprocess.run([sys.executable, "-m", "nickel_sizer.cli", "area", str(tmp_path / "sizes.json"),
                             "--kit", "nokit"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "unknown kit 'nokit'" in result.stderr


# ---- Drawn trials -------------------------------------------------------------
def trial_cases():
    cases = []
    for trial in TRIALS:
        marks = [pytest.mark.xfail(strict=True, reason=trial.miss)] if trial.miss else []
        cases.append(pytest.param(trial, id=trial.name, marks=marks))
    return cases


def test_trials_are_spread_over_the_ranges():
    assert len(TRIALS) >= 5
    for role in ("transconductor", "lift", "lo_coupling", "coupling", "load", "lo_bias_res", "bias_res"):
        counts = {trial.sizes[role].m for trial in TRIALS}
        assert len(counts) >= 4, role
    assert {trial.sizes["coupling"].l for trial in TRIALS} >= {4.0, 5.0}
    assert max(trial.sizes["lo_bias_res"].m for trial in TRIALS) == 8
    assert max(trial.sizes["bias_res"].m for trial in TRIALS) == 8
    assert all(set(trial.sizes) == set(ROLES) for trial in TRIALS)


@pytest.mark.parametrize("trial", trial_cases())
def test_estimate_within_tolerance_of_the_drawn_trial(trial):
    result = area.estimate(trial.sizes, "sky130")
    for error in errors_pct(trial, result):
        assert abs(error) <= trial.tolerance_pct, (trial.name, errors_pct(trial, result))


# The area row rounds to its own grid, so the drawn area is held to one
# grid step around the outline.
@pytest.mark.parametrize("trial", trial_cases())
def test_estimate_is_the_drawn_outline(trial):
    result = area.estimate(trial.sizes, "sky130")
    width, height = trial.drawn_um
    assert (result.width_um, result.height_um) == pytest.approx(trial.drawn_um, abs=RESIDUAL_UM)
    assert result.area_um2 == pytest.approx(trial.area_um2, abs=RESIDUAL_UM * (width + height) * 2)


def test_sizes_file_carries_the_chosen_widths(tmp_path):
    for name in ("point_rf33", "long", "small"):
        trial = trial_named(name)
        write_trial(trial, CASES, tmp_path / name)
        text = (tmp_path / name / "sizes.tcl").read_text()
        widths = area.estimate(trial.sizes, "sky130").widths
        for key in area.WIDTH_CHOICES.values():
            lines = [line.split() for line in text.splitlines() if line.startswith(f"dict set layout {key} ")]
            assert len(lines) == 1, (name, key)
            assert float(lines[0][4]) == getattr(widths, key)
        for key in area.WIDTH_CHOICES:
            assert key not in text


@pytest.mark.parametrize("trial", [pytest.param(trial, id=trial.name) for trial in TRIALS])
def test_trial_drawn_again_gives_its_recorded_outline(trial, tmp_path):
    write_trial(trial, CASES, tmp_path)
    width, height = draw(tmp_path)
    assert (width, height) == pytest.approx(trial.drawn_um, abs=RESIDUAL_UM)
    assert (tmp_path / "qmixer.gds").stat().st_size > 0
