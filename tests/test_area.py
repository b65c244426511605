# ----------------------------------------------------------------------
# test_area.py  Area estimate against the drawn mixer
# ----------------------------------------------------------------------
import dataclasses
import math
import subprocess
import sys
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
RULES = area.layout_rules("sky130")

# One grid step on each side of the outline
RESIDUAL_UM = 0.005


def sized(changes, base=None):
    sizes = dict(TODAY.sizes if base is None else base)
    for role, change in changes.items():
        sizes[role] = dataclasses.replace(sizes[role], **change)
    return sizes


def estimate(changes=None, base=None):
    return area.estimate(sized(changes or {}, base), "sky130")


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
    caps_wider = estimate()
    band_wider = estimate({"bias_res": {"w": 2.85, "m": 8}})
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


def layout_section(drop=None, change=None, extra=""):
    lines = ["[layout]"]
    for key, value in RULES.items():
        if key == drop:
            continue
        lines.append(f"{key} = {change[1] if change and change[0] == key else value}")
    return "\n".join(lines) + "\n" + extra


def test_layout_rules_read_from_a_kit_file(tmp_path):
    assert area.layout_rules("sky130", folder=kit_file(tmp_path, layout_section())) == RULES


@pytest.mark.parametrize("text, message", [
    (layout_section(drop="band_um"), "missing key layout.band_um"),
    (layout_section(change=("band_um", "-3.0")), "layout.band_um must be a positive number"),
    (layout_section(change=("band_um", '"wide"')), "layout.band_um must be a positive number"),
    (layout_section(change=("vdd_well_lanes", "19.5")), "layout.vdd_well_lanes must be a whole number"),
    (layout_section(extra="band_width_um = 3.0\n"), "layout.band_width_um is not a layout rule"),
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


@pytest.mark.parametrize("trial", [pytest.param(trial, id=trial.name) for trial in TRIALS])
def test_trial_drawn_again_gives_its_recorded_outline(trial, tmp_path):
    write_trial(trial, CASES, tmp_path)
    width, height = draw(tmp_path)
    assert (width, height) == pytest.approx(trial.drawn_um, abs=RESIDUAL_UM)
    assert (tmp_path / "qmixer.gds").stat().st_size > 0
