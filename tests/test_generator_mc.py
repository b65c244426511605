# ----------------------------------------------------------------------
# test_generator_mc.py  Bias generator Monte Carlo: decks, parsing, figures
# ----------------------------------------------------------------------
import math
import re
from types import SimpleNamespace

import numpy
import pytest

from conftest import ROOT
from nickel_sizer import generator, generator_mc, kits
from nickel_sizer.design import ROLES, Size
from nickel_sizer.errors import SizerError
from nickel_sizer.targets import Corner

TT = Corner("tt", "tt", 0.6, 27.0, "nom")
TARGETS = SimpleNamespace(k=4, band=0.1, band_sigmas=3.0)


@pytest.fixture(scope="module")
def kit():
    return kits.load_kit("sky130")


def level(ratio, corner=TT):
    return ratio / generator.regime(corner, 1.0, TARGETS.k)


def output(levels, supply=0.6):
    lines = ["Circuit: bias generator", f"supply = {supply:g}"]
    lines += [f"nr_{index} = {value:.12e}" for index, value in enumerate(levels)]
    return "\n".join(lines) + "\n"


# ---- Statistics -------------------------------------------------------------
def test_spread_of_hand_values():
    found = generator_mc.spread([0.96, 1.0, 1.04, 1.08], band=0.1)
    assert found.samples == 4
    assert found.mean == pytest.approx(1.02)
    assert found.sigma == pytest.approx(math.sqrt(0.008 / 3))
    assert (found.least, found.greatest, found.outside) == (0.96, 1.08, 0)
    assert found.reach == pytest.approx(3 * math.sqrt(0.008 / 3) + 0.02)
    assert not found.within


@pytest.mark.parametrize("values, outside", [([0.8999, 1.0], 1), ([1.0, 1.1001], 1),
                                             ([0.9001, 1.0999], 0)])
def test_band_counts_copies_just_past_it_on_either_side(values, outside):
    assert generator_mc.spread(values, band=0.1).outside == outside


@pytest.mark.parametrize("values", [[0.97, 1.03], [1.03, 0.97]])
def test_extremes_in_either_order(values):
    found = generator_mc.spread(values, band=0.1)
    assert (found.least, found.greatest) == (0.97, 1.03)


@pytest.mark.parametrize("values, offset", [([0.90, 0.92], 0.09), ([1.10, 1.08], 0.09)])
def test_reach_takes_the_mean_offset_either_way(values, offset):
    found = generator_mc.spread(values, band=0.1)
    assert found.reach == pytest.approx(3 * found.sigma + offset)


@pytest.mark.parametrize("values", [[1.0], [1.0, math.nan]])
def test_spread_without_two_finite_copies_fails(values):
    with pytest.raises(SizerError):
        generator_mc.spread(values, band=0.1)


# ---- Output parsing ------------------------------------------------------------
def test_levels_read_at_full_precision():
    levels = [0.0353843123457, 0.0357871001234]
    found = generator_mc.read_levels(output(levels), 2, TT, "run")
    assert found.tolist() == pytest.approx(levels, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    (output([0.0354]), "printed no nr_1"),
    (output([0.0354, 0.0355]).replace("nr_1 = 3.55", "nr_1 = 3.5x5"), "not a number"),
    (output([0.0354, 0.0355]).replace("nr_1 = 3.55", "nr_1 3.55"), "printed no nr_1"),
    (output([0.0354, math.nan]), "no finite voltage"),
    (output([0.0354, 0.0355], supply=0.57), "ran at 0.57 V"),
])
def test_missing_or_garbled_output_fails(text, message):
    with pytest.raises(SizerError, match=message):
        generator_mc.read_levels(text, 2, TT, "run")


# ---- Copies ----------------------------------------------------------------------
def runs_of(*decks):
    runs = []
    for index, ratios in enumerate(decks):
        run = generator_mc.Run(TT, index, 1 + 1000 * index, len(ratios), f"mc/tt/deck{index}")
        run.levels = numpy.array([level(ratio) for ratio in ratios])
        runs.append(run)
    return runs


def test_corner_result_joins_its_decks():
    result = generator_mc.corner_result(TT, runs_of([0.98, 1.01], [1.02, 0.97]), TARGETS, 0.012)
    assert result.ratios.tolist() == pytest.approx([0.98, 1.01, 1.02, 0.97])
    assert result.spread.samples == 4
    assert result.predicted == 0.012


@pytest.mark.parametrize("decks, copy", [(([0.98, 1.01], [0.03, 0.97]), "xg0 of mc/tt/deck1"),
                                         (([0.02, 1.01], [1.02, 0.97]), "xg0 of mc/tt/deck0"),
                                         (([0.98, 2.4], [1.02, 0.97]), "xg1 of mc/tt/deck0")])
def test_copy_outside_the_normal_state_fails(decks, copy):
    with pytest.raises(SizerError, match=f"1 of 4 copies .*not in the normal state.*{copy}"):
        generator_mc.corner_result(TT, runs_of(*decks), TARGETS, None)


@pytest.mark.parametrize("decks, message", [(([1.0, 1.0], [1.0, 1.0]), "no mismatch was drawn"),
                                            (([0.98, 1.01], [1.01, 0.97]), "3 distinct")])
def test_repeated_draws_fail(decks, message):
    with pytest.raises(SizerError, match=message):
        generator_mc.corner_result(TT, runs_of(*decks), TARGETS, None)


# ---- Decks -----------------------------------------------------------------------
def test_samples_split_into_seeded_decks():
    assert generator_mc.split(64, 1) == [(1, 16), (1001, 16), (2001, 16), (3001, 16)]
    assert generator_mc.split(20, 7) == [(7, 16), (1007, 4)]


def test_deck_draws_mismatch_with_every_kick_held_off(kit):
    sizes = {role: Size(1.0, 1.0, 1) for role in ROLES}
    text = generator_mc.deck(kit, sizes, TT, 8, 1001, 3, "msu2", 0.0358)
    instances = [line for line in text.splitlines() if line.startswith("xg")]
    assert re.findall(r"^\.nodeset v\((xg\d)\.nr\)=0\.0358$", text, re.MULTILINE) == ["xg0", "xg1", "xg2"]
    assert len(instances) == 3
    assert all(line.endswith(" gen s_msu2=-1") for line in instances)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=1001" in text
    assert re.findall(r"^print (\w+)$", text, re.MULTILINE) == ["nr_0", "nr_1", "nr_2"]


def test_pair_ratio_other_than_k_fails():
    sizes = {role: Size(1.0, 1.0, 1) for role in ROLES}
    sizes["ref_n2"] = Size(1.0, 1.0, 3)
    with pytest.raises(SizerError, match="area ratio of 3, not the design's K of 4"):
        generator_mc.check_pair(sizes, 4)


# ---- Prediction -------------------------------------------------------------------
@pytest.mark.parametrize("document, expected", [
    ({"generator": "nickel-sizer size designs/qmixer.toml --kit sky130"}, {}),
    ({}, {}),
    ({"bias_generator": {"corners": {"tt": {"ratio": 1.01, "sigma": 0.023}, "ss_cold": {}}}},
     {"tt": 0.023}),
])
def test_predicted_sigmas(document, expected):
    assert generator_mc.predicted_sigmas(document, "sizes.json") == expected


@pytest.mark.parametrize("entry", [{"corners": {"tt": {"sigma": "1 %"}}},
                                   {"corners": {"tt": {"sigma": -0.01}}},
                                   {"corners": {"tt": {"sigma": None}}},
                                   {"corners": {"tt": 0.01}}, {"corners": [0.01]}])
def test_garbled_prediction_fails(entry):
    with pytest.raises(SizerError, match="sizes.json"):
        generator_mc.predicted_sigmas({"bias_generator": entry}, "sizes.json")


# ---- Makefile ---------------------------------------------------------------------
def test_study_is_kept_out_of_all_and_test():
    text = (ROOT / "Makefile").read_text()
    assert re.search(r"^generator-mc: ", text, re.MULTILINE)
    for target in ("all", "test"):
        line = re.search(rf"^{target}:(.*)$", text, re.MULTILINE).group(1)
        assert "generator-mc" not in line
