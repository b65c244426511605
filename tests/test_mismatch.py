# ----------------------------------------------------------------------
# test_mismatch.py  Pelgrom fit, kit file section and Monte Carlo rerun
# ----------------------------------------------------------------------
import math
import re
import time

import numpy
import pytest

from conftest import FIGURES, ROOT
from nickel_sizer import cli, kits, mismatch, netlist
from nickel_sizer.errors import SizerError

HAND_TOLERANCE = 0.10


# ---- Helpers ----------------------------------------------------------------
def exact_differences(sigma, count, seed):
    """Differences whose sample sigma is exactly sigma."""
    values = numpy.random.default_rng(seed).normal(size=count)
    values = (values - values.mean()) / values.std(ddof=1)
    return values * sigma


def pelgrom_samples(coefficient, shapes, count, seed=3):
    return [(width, length, exact_differences(coefficient / math.sqrt(width * length), count,
                                              seed + index))
            for index, (width, length) in enumerate(shapes)]


def kit_copy(tmp_path, name, old, new, count=1):
    text = (ROOT / "kits" / f"{name}.toml").read_text()
    changed, found = re.subn(old, new, text, count=count, flags=re.M)
    assert found == count, f"{old!r} not found in kits/{name}.toml"
    (tmp_path / f"{name}.toml").write_text(changed)
    return tmp_path


def without_section(name):
    text = (ROOT / "kits" / f"{name}.toml").read_text()
    span = kits.generated_span(name, text)
    assert span is not None, f"kits/{name}.toml has no generated section"
    lines = text.splitlines(keepends=True)
    return "".join(lines[:span[0] - 1]).rstrip("\n") + "\n"


def synthetic_result(kit, pairs=250, seed=5):
    bench = kit.spice.mismatch
    shapes = [(kit.grid.finger_w_um, length) for length in bench.lengths_um]
    devices = {}
    for index, kind in enumerate(kits.KINDS):
        vt = mismatch.fit(pelgrom_samples(4.0 + index, shapes, pairs, seed))
        beta = mismatch.fit(pelgrom_samples(0.5 + index, shapes, pairs, seed + 10))
        devices[kind] = mismatch.DeviceResult(kind, kit.device_name(kind), (400.0, 380.0, 370.0),
                                              (0.1, -0.2, 0.05), vt, beta)
    return mismatch.Result(kit.name, pairs, seed, "ngspice-45", devices,
                           synthetic_resistor(kit, 3.0, pairs, seed + 20))


def resistor_shapes(kit):
    bench = kit.spice.mismatch.resistor
    return list(zip(bench.widths_um, bench.lengths_um))


def synthetic_resistor(kit, coefficient, pairs=250, seed=5):
    shapes = resistor_shapes(kit)
    found = mismatch.fit(pelgrom_samples(coefficient, shapes, pairs, seed), part="resistor")
    nominal = tuple(kit.resistor_sheet_ohm * length / width for width, length in shapes)
    return mismatch.ResistorResult(kit.resistor, nominal, found)


def resistor_array(kit, coefficient, pairs, seed=7):
    """Resistances [size, pair, side] at the sheet value with pair differences of coefficient."""
    array = numpy.empty((len(resistor_shapes(kit)), pairs, 2))
    for size, (width, length) in enumerate(resistor_shapes(kit)):
        half = exact_differences(coefficient / math.sqrt(width * length), pairs, seed + size) / 200
        nominal = kit.resistor_sheet_ohm * length / width
        array[size, :, 0] = nominal * (1 + half)
        array[size, :, 1] = nominal * (1 - half)
    return array


# ---- Statistics -------------------------------------------------------------
@pytest.mark.parametrize("z,exact", [(mismatch.Z_LEVEL, 129.561), (-mismatch.Z_LEVEL, 74.222)])
def test_chi_square_quantile_at_100_degrees(z, exact):
    assert mismatch.chi_square_quantile(z, 100) == pytest.approx(exact, rel=1e-3)


def test_chi_square_quantile_needs_freedom():
    with pytest.raises(SizerError, match="degrees of freedom above 0"):
        mismatch.chi_square_quantile(mismatch.Z_LEVEL, 0)


def test_fit_of_exact_sigmas_returns_the_coefficient():
    shapes = [(5.0, 0.35), (5.0, 1.0), (5.0, 2.0)]
    result = mismatch.fit(pelgrom_samples(7.5, shapes, 250))
    assert result.coefficient == pytest.approx(7.5, rel=1e-12)
    for geometry, (width, length) in zip(result.geometries, shapes):
        assert geometry.sigma == pytest.approx(7.5 / math.sqrt(width * length), rel=1e-12)
        assert geometry.coefficient == pytest.approx(7.5, rel=1e-12)
        assert geometry.pairs == 250


def test_fit_of_normal_draws_holds_the_known_sigma():
    rng = numpy.random.default_rng(11)
    shapes = [(1.0, 0.13), (1.0, 1.0), (1.0, 2.0)]
    samples = [(width, length, rng.normal(0.0, 5.0 / math.sqrt(width * length), 2000))
               for width, length in shapes]
    result = mismatch.fit(samples)
    low, high = result.interval
    assert low < 5.0 < high
    assert result.coefficient == pytest.approx(5.0, rel=0.05)


def test_fit_interval_follows_the_slope_variance():
    samples = pelgrom_samples(2.0, [(1.0, 1.0), (1.0, 4.0)], 101)
    result = mismatch.fit(samples)
    freedom = 1.25 ** 2 / 1.0625 * 100
    low, high = mismatch.sigma_bounds(freedom)
    assert result.interval == pytest.approx((2.0 * low, 2.0 * high), rel=1e-12)


def test_fit_does_not_depend_on_the_order_of_geometries():
    samples = [(5.0, 0.35, exact_differences(9.0, 250, 1)),
               (5.0, 2.0, exact_differences(2.0, 200, 2)),
               (5.0, 1.0, exact_differences(3.5, 300, 3))]
    forward = mismatch.fit(samples)
    backward = mismatch.fit(samples[::-1])
    assert forward.coefficient == pytest.approx(backward.coefficient, rel=1e-12)
    assert forward.interval == pytest.approx(backward.interval, rel=1e-12)
    assert [g.sigma for g in forward.geometries] == [g.sigma for g in backward.geometries[::-1]]


@pytest.mark.parametrize("samples,message", [
    ([(5.0, 0.35, [0.1]), (5.0, 1.0, [0.1, 0.2])], r"geometry 0: needs at least 2 pair differences"),
    ([(5.0, 0.35, [0.1, 0.3]), (5.0, 1.0, [0.1, math.nan])], r"geometry 1: 1 pair differences are not finite"),
    ([(5.0, 0.35, [0.1, 0.3]), (5.0, 1.0, [])], r"geometry 1: needs at least 2 pair differences, not 0"),
    ([(-5.0, 0.35, [0.1, 0.3]), (5.0, 1.0, [0.1, 0.2])], r"geometry 0: W -5\.0 and L 0\.35 um must be positive"),
    ([(5.0, "long", [0.1, 0.3]), (5.0, 1.0, [0.1, 0.2])], r"geometry 0: W 5\.0 and L 'long' um"),
    ([(5.0, 0.35, ["a", "b"]), (5.0, 1.0, [0.1, 0.2])], r"geometry 0: the differences are not numbers"),
    ([(5.0, 0.35), (5.0, 1.0, [0.1, 0.2])], r"geometry 0: needs a width, a length and the differences"),
    ([(5.0, 1.0, [0.1, 0.3]), (1.0, 5.0, [0.1, 0.2])], r"at least 2 gate areas, not 1"),
    ([], r"at least 2 gate areas, not 0"),
])
def test_fit_refuses_missing_or_garbled_input(samples, message):
    with pytest.raises(SizerError, match=message):
        mismatch.fit(samples)


# ---- Resistor fit -------------------------------------------------------------
@pytest.mark.parametrize("name", kits.KNOWN_KITS)
def test_resistor_fit_of_exact_sigmas_returns_the_coefficient(name):
    kit = kits.load_kit(name)
    result = synthetic_resistor(kit, 6.5)
    assert result.fit.coefficient == pytest.approx(6.5, rel=1e-12)
    for geometry, (width, length) in zip(result.fit.geometries, resistor_shapes(kit)):
        assert geometry.sigma == pytest.approx(6.5 / math.sqrt(width * length), rel=1e-12)
    mismatch.check_interval(result.fit.coefficient, *result.fit.interval)


@pytest.mark.parametrize("name", kits.KNOWN_KITS)
def test_resistor_sizes_span_a_factor_of_four(name):
    areas = [width * length for width, length in resistor_shapes(kits.load_kit(name))]
    assert max(areas) >= kits.RESISTOR_SPAN * min(areas)


def test_resistor_differences_are_relative_to_the_pair():
    kit = kits.load_kit("sky130")
    array = resistor_array(kit, 6.5, 250)
    differences = mismatch.resistor_differences(array, 1)
    half = (array[1, :, 0] - array[1, :, 1]) / (array[1, :, 0] + array[1, :, 1])
    assert differences == pytest.approx(200 * half, rel=1e-12)
    samples = [(width, length, mismatch.resistor_differences(array, size))
               for size, (width, length) in enumerate(resistor_shapes(kit))]
    result = mismatch.fit(samples, part="resistor")
    assert result.coefficient == pytest.approx(6.5, rel=1e-12)


@pytest.mark.parametrize("side,low,high", [
    ("below", 0.8999, 1.05),
    ("above", 0.95, 1.1001),
])
def test_resistor_interval_just_past_ten_percent_is_refused(side, low, high):
    found = synthetic_resistor(kits.load_kit("sky130"), 6.5).fit
    coefficient = found.coefficient
    mismatch.check_interval(coefficient, coefficient * 0.9001, coefficient * 1.0999)
    with pytest.raises(SizerError, match=r"reaches past the 10 % allowed"):
        mismatch.check_interval(coefficient, coefficient * low, coefficient * high)


def test_resistor_pairs_at_the_edge_of_the_interval():
    """The per-size rule of the MOS fit holds for the resistor pairs too."""
    kit = kits.load_kit("sg13g2")
    fewest = mismatch.fewest_pairs()
    for pairs in (fewest, fewest - 1):
        found = synthetic_resistor(kit, 2.5, pairs).fit
        mismatch.check_interval(found.coefficient, *found.interval)
        for geometry in found.geometries:
            low, high = mismatch.sigma_bounds(geometry.pairs - 1)
            inside = low >= 1 - mismatch.TOLERANCE and high <= 1 + mismatch.TOLERANCE
            assert inside == (pairs == fewest)
    with pytest.raises(SizerError, match=rf"{fewest - 1} pairs give"):
        mismatch.measure_resistor(kit, fewest - 1, 1, "unused")


@pytest.mark.parametrize("samples,message", [
    ([(0.69, 19.0, [0.1, 0.3])], r"at least 2 resistor areas, not 1"),
    ([(0.69, 19.0, [0.1, 0.3]), (1.41, 19.0)], r"geometry 1: needs a width, a length and the differences"),
    ([(0.69, 19.0, [0.1, 0.3]), (1.41, 19.0, None)], r"geometry 1: needs at least 2 pair differences"),
    ([(0.69, 19.0, [0.1, math.inf]), (1.41, 19.0, [0.1, 0.2])], r"geometry 0: 1 pair differences are not finite"),
    ([(0.0, 19.0, [0.1, 0.3]), (1.41, 19.0, [0.1, 0.2])], r"geometry 0: W 0\.0 and L 19\.0 um must be positive"),
    ([(0.69, 19.0, "wide"), (1.41, 19.0, [0.1, 0.2])], r"geometry 0: the differences are not numbers"),
])
def test_resistor_fit_refuses_missing_or_garbled_input(samples, message):
    with pytest.raises(SizerError, match=message):
        mismatch.fit(samples, part="resistor")


@pytest.mark.parametrize("change,message", [
    ("repeat", r"mismatch draws repeat, 999 distinct resistances among 1000"),
    ("same", r"has one resistance for every resistor"),
    ("zero", r"without a finite, positive resistance"),
    ("nan", r"without a finite, positive resistance"),
    ("metres", r"averages .* more than 25 % from the .* of its sheet resistance"),
])
def test_resistor_draws_that_do_not_follow_the_model_are_refused(change, message):
    kit = kits.load_kit("sky130")
    array = resistor_array(kit, 6.5, 125)
    mismatch.check_resistor_draws(kit, array, "run")
    if change == "repeat":
        array[2, 7, 1] = array[2, 9, 0]
    elif change == "same":
        array[3] = array[3, 0, 0]
    elif change == "zero":
        array[0, 0, 0] = 0.0
    elif change == "nan":
        array[1, 4, 1] = math.nan
    else:
        array[0] *= 1e-6
    with pytest.raises(SizerError, match=message):
        mismatch.check_resistor_draws(kit, array, "run")


# ---- Interval and pair count ----------------------------------------------------
@pytest.mark.parametrize("low,high", [(0.9001, 1.0999), (0.95, 1.05), (0.9, 1.1)])
def test_interval_inside_ten_percent_passes(low, high):
    mismatch.check_interval(1.0, low, high)


@pytest.mark.parametrize("low,high,message", [
    (0.8999, 1.05, r"-10\.0 % to \+5\.0 %"),
    (0.95, 1.1001, r"-5\.0 % to \+10\.0 %"),
    (0.8999, 1.1001, r"reaches past the 10 % allowed"),
])
def test_interval_just_past_ten_percent_is_refused(low, high, message):
    with pytest.raises(SizerError, match=message):
        mismatch.check_interval(1.0, low, high)


@pytest.mark.parametrize("value,low,high,message", [
    (1.0, 1.02, 1.05, r"does not hold its value"),
    (1.0, 0.95, 0.98, r"does not hold its value"),
    (math.nan, 0.95, 1.05, r"is not made of numbers"),
    (1.0, None, 1.05, r"is not made of numbers"),
])
def test_interval_without_its_value_is_refused(value, low, high, message):
    with pytest.raises(SizerError, match=message):
        mismatch.check_interval(value, low, high)


def test_fewest_pairs_is_the_edge_of_the_interval():
    fewest = mismatch.fewest_pairs()
    assert 200 < fewest <= mismatch.DEFAULT_PAIRS
    mismatch.check_pairs(fewest)
    mismatch.check_pairs(fewest + 1)
    with pytest.raises(SizerError, match=rf"{fewest - 1} pairs give .* at least {fewest} pairs"):
        mismatch.check_pairs(fewest - 1)
    FIGURES.append(f"mismatch: fewest pairs for a 95 % sigma interval within +-10 %: {fewest}")


@pytest.mark.parametrize("pairs", [1, 0, "250", 250.0, True])
def test_pair_count_that_is_no_count_is_refused(pairs):
    with pytest.raises(SizerError, match="pair count must be a whole number"):
        mismatch.check_pairs(pairs)


@pytest.mark.parametrize("seed", [0, -3, "1", True])
def test_seed_that_ngspice_cannot_take_is_refused(tmp_path, seed):
    with pytest.raises(SizerError, match="seed must be a whole number above 0"):
        mismatch.measure(kits.load_kit("sky130"), 250, seed, tmp_path)
    assert not (tmp_path / "run.sp").exists()


# ---- Deck ----------------------------------------------------------------------
@pytest.mark.parametrize("name", kits.KNOWN_KITS)
def test_deck_holds_every_finger_once(name):
    kit = kits.load_kit(name)
    text = mismatch.deck(kit, 3, 7)
    bench = kit.spice.mismatch
    assert f".lib {kit.spice.library_path()} {bench.section}\n" in text
    assert ".option seed=7\n" in text
    fingers = [line for line in text.splitlines() if line.startswith("x")]
    assert len(fingers) == 2 * len(bench.lengths_um) * 3 * 2
    assert len({line.split()[0] for line in fingers}) == len(fingers)
    follows = all(line.endswith(" mult=1") for line in fingers)
    assert follows == kit.mult_follows_m
    assert len([line for line in text.splitlines() if line.startswith("save ")]) == len(fingers)


@pytest.mark.parametrize("name", kits.KNOWN_KITS)
def test_resistor_deck_holds_every_resistor_once(name):
    kit = kits.load_kit(name)
    bench = kit.spice.mismatch.resistor
    text = mismatch.resistor_deck(kit, 3, 7)
    assert f".lib {bench.library_path()} {bench.section}\n" in text
    assert ".option seed=7\n" in text
    resistors = [line for line in text.splitlines() if line.startswith("x")]
    sources = [line for line in text.splitlines() if line.startswith("v")]
    assert len(resistors) == len(sources) == len(bench.widths_um) * 3 * 2
    assert len({line.split()[0] for line in resistors}) == len(resistors)
    assert all(f" {kit.resistor} " in line for line in resistors)
    assert len([line for line in text.splitlines() if line.startswith("save ")]) == len(resistors)


def test_sky130_resistor_is_written_as_the_netlist_writes_it():
    kit = kits.load_kit("sky130")
    line = mismatch.resistor_deck(kit, 1, 1).splitlines()
    first = next(text for text in line if text.startswith("x"))
    device = netlist.Device("r0_0a", "load", "res", ("tr0_0a", "0", "0"),
                            kit.spice.mismatch.resistor.widths_um[0],
                            kit.spice.mismatch.resistor.lengths_um[0], 1)
    assert first == netlist.device_line(device, kit).replace("XR0_0A", "xr0_0a")
    assert first.endswith(" m=1 mult=1")


def test_sg13g2_resistor_is_sized_in_micrometres():
    kit = kits.load_kit("sg13g2")
    first = next(text for text in mismatch.resistor_deck(kit, 1, 1).splitlines()
                 if text.startswith("x"))
    assert first == "xr0_0a tr0_0a 0 0 rppd w=0.5u l=5u m=1"


# ---- Kit file section ---------------------------------------------------------------
@pytest.mark.parametrize("name", kits.KNOWN_KITS)
def test_shipped_section_loads(name):
    kit = kits.load_kit(name)
    assert kit.mismatch.pairs >= mismatch.fewest_pairs()
    for kind in kits.KINDS:
        record = kit.mismatch_of(kind)
        assert record.device == kit.device_name(kind)
        assert record.a_vt_interval[0] <= record.a_vt_mv_um <= record.a_vt_interval[1]
        assert record.a_beta_interval[0] <= record.a_beta_pct_um <= record.a_beta_interval[1]
    assert kit.mismatch_of(kit.pmos) is kit.mismatch.pmos
    resistor = kit.mismatch_of("resistor")
    assert kit.mismatch_of(kit.resistor) is resistor
    assert resistor.device == kit.resistor
    assert resistor.a_r_interval[0] <= resistor.a_r_pct_um <= resistor.a_r_interval[1]
    assert resistor.widths_um == kit.spice.mismatch.resistor.widths_um
    assert len(resistor.sigma_pct) == len(resistor.lengths_um) == len(resistor.widths_um)


@pytest.mark.parametrize("name", kits.KNOWN_KITS)
def test_section_names_its_run(name):
    text = mismatch.recorded_section(ROOT / "kits" / f"{name}.toml")
    lines = text.splitlines()
    assert lines[0] == kits.GENERATED_BEGIN and lines[-1] == kits.GENERATED_END
    assert lines[1] == "# Generated by `nickel-sizer mismatch`. Must not be edited by hand."
    kit = kits.load_kit(name)
    command = mismatch.command_line(name, kit.mismatch.pairs, kit.mismatch.seed)
    assert f"# Run: {command}" in lines
    comment = " ".join(line for line in lines if line.startswith("# "))
    for fact in (f"Seed {kit.mismatch.seed}", f"{kit.mismatch.pairs} pairs", "27 C",
                 kit.spice.mismatch.section, kit.mismatch.ngspice):
        assert fact in comment
    assert not re.search(r"\b20\d\d-\d\d-\d\d\b", text)


def test_missing_section_loads_as_none(tmp_path):
    (tmp_path / "sky130.toml").write_text(without_section("sky130"))
    kit = kits.load_kit("sky130", folder=tmp_path)
    assert kit.mismatch is None
    for device in ("nmos", "resistor", kit.resistor):
        with pytest.raises(SizerError, match=r"kit sky130: .*no mismatch section; run make mismatch"):
            kit.mismatch_of(device)


def test_unknown_device_is_refused_before_the_section():
    with pytest.raises(SizerError, match=r"unknown device 'nfet'"):
        kits.load_kit("sky130").mismatch_of("nfet")


@pytest.mark.parametrize("old,new,message", [
    (r"^a_vt_mv_um      = .*$", 'a_vt_mv_um      = "big"', r"mismatch\.nmos\.a_vt_mv_um must be a number"),
    (r"^a_vt_mv_um      = .*$", "a_vt_mv_um      = 99.0", r"a_vt_interval \[.*\] does not hold its value 99"),
    (r"^a_vt_interval   = .*$", "a_vt_interval   = [1.0]", r"a_vt_interval must be a list of 2 numbers"),
    (r"^a_beta_pct_um   = .*$", "a_beta_pct_um   = -0.5", r"a_beta_pct_um must not be negative"),
    (r"^sigma_vt_mv     = .*$", "sigma_vt_mv     = [1.0, 2.0]", r"sigma_vt_mv must be a list of 3 numbers"),
    (r"^correlation     = .*$", "correlation     = [0.1, 1.5, 0.0]", r"correlation must lie between -1 and 1"),
    (r"^device          = .*$", 'device          = "nfet"', r"mismatch\.nmos\.device must be sky130_fd_pr__nfet_01v8_lvt"),
    (r"^pairs         = .*$", "pairs         = 1", r"mismatch\.pairs must be a whole number of at least 2"),
    (r"^seed          = .*$", "seed          = 0", r"mismatch\.seed must be a whole number above 0"),
    (r"^seed          = .*$", "seed          = 1\ncolour        = 2", r"mismatch\.colour is not a key"),
    (r"^ngspice       = .*$", "", r"missing key mismatch\.ngspice"),
    (r"^section       = .*$", 'section       = "tt"', r"mismatch\.section is tt but the kit file asks for tt_mm"),
    (r"^lengths_um      = .*$", "lengths_um      = [0.35, 1.00, 1.50]", r"lengths_um differs from spice\.mismatch"),
    (r"^gate_v          = .*$", "gate_v          = [0.8, 0.78, 0.76]", r"gate_v differs from spice\.mismatch"),
])
def test_garbled_section_is_refused_with_its_line(tmp_path, old, new, message):
    folder = kit_copy(tmp_path, "sky130", old, new)
    with pytest.raises(SizerError, match=rf"sky130\.toml: (line \d+: )?.*{message}"):
        kits.load_kit("sky130", folder=folder)
    kits.load_kit("sky130", folder=folder, generated=False)


@pytest.mark.parametrize("old,new,message", [
    (r"^a_r_pct_um     = .*$", 'a_r_pct_um     = "wide"', r"mismatch\.resistor\.a_r_pct_um must be a number"),
    (r"^a_r_pct_um     = .*$", "a_r_pct_um     = 0.0", r"mismatch\.resistor\.a_r_pct_um must be positive"),
    (r"^a_r_pct_um     = .*$", "a_r_pct_um     = 99.0", r"a_r_interval \[.*\] does not hold its value 99"),
    (r"^a_r_interval   = .*$", "a_r_interval   = [6.0]", r"a_r_interval must be a list of 2 numbers"),
    (r"^sigma_pct      = .*$", "sigma_pct      = [1.0, 2.0]", r"sigma_pct must be a list of 4 numbers"),
    (r"^sigma_pct      = .*$", "sigma_pct      = [1.0, 2.0, -3.0, 4.0]", r"sigma_pct must be positive"),
    (r"^a_r_each       = .*$", "a_r_each       = [1.0, 2.0, 3.0, 0.0]", r"a_r_each must be positive"),
    (r"^resistance_ohm = .*$", "", r"missing key mismatch\.resistor\.resistance_ohm"),
    (r"^device         = .*$", 'device         = "rppd"', r"mismatch\.resistor\.device must be sky130_fd_pr__res_xhigh_po"),
    (r"^widths_um      = .*$", "widths_um      = [0.69, 0.69, 1.41, 5.73]", r"widths_um differs from spice\.mismatch\.resistor_w_um"),
    (r"^lengths_um     = .*$", "lengths_um     = [5.0, 19.0, 19.0]", r"lengths_um must be a list of 4 numbers"),
    (r"^voltage_v      = .*$", "voltage_v      = 0.2", r"voltage_v is 0\.2 but the kit file asks for 0\.1; run make mismatch"),
    (r"^section        = .*$", 'section        = "tt"', r"mismatch\.resistor\.section is tt but the kit file asks for tt_mm"),
    (r"^a_r_each       = .*$", "a_r_each       = [1.0, 2.0, 3.0, 4.0]\ncolour         = 2", r"mismatch\.resistor\.colour is not a key"),
])
def test_garbled_resistor_section_is_refused_with_its_line(tmp_path, old, new, message):
    folder = kit_copy(tmp_path, "sky130", old, new)
    with pytest.raises(SizerError, match=rf"sky130\.toml: (line \d+: )?.*{message}"):
        kits.load_kit("sky130", folder=folder)
    kits.load_kit("sky130", folder=folder, generated=False)


def test_garbled_resistor_value_names_its_line(tmp_path):
    folder = kit_copy(tmp_path, "sg13g2", r"^a_r_pct_um     = .*$", 'a_r_pct_um     = "x"')
    line = 1 + (folder / "sg13g2.toml").read_text().splitlines().index('a_r_pct_um     = "x"')
    with pytest.raises(SizerError, match=rf"sg13g2\.toml: line {line}: mismatch\.resistor\.a_r_pct_um"):
        kits.load_kit("sg13g2", folder=folder)


@pytest.mark.parametrize("name", kits.KNOWN_KITS)
def test_section_without_the_resistor_is_refused(tmp_path, name):
    text = (ROOT / "kits" / f"{name}.toml").read_text()
    cut, found = re.subn(r"\n(# .*\n)*\[mismatch\.resistor\]\n(.+\n)*?(?=# ==== END)", "\n", text)
    assert found == 1 and "[mismatch.pmos]" in cut
    (tmp_path / f"{name}.toml").write_text(cut)
    header = 1 + cut.splitlines().index("[mismatch]")
    with pytest.raises(SizerError, match=rf"{name}\.toml: line {header}: the generated section "
                                         rf"holds no \[mismatch\.resistor\] table; run make mismatch"):
        kits.load_kit(name, folder=tmp_path)
    assert kits.load_kit(name, folder=tmp_path, generated=False).mismatch is None


def test_section_that_is_not_toml_is_refused_with_its_line(tmp_path):
    folder = kit_copy(tmp_path, "sky130", r"^a_vt_each       = .*$", "a_vt_each       = [")
    line = 1 + (folder / "sky130.toml").read_text().splitlines().index("a_vt_each       = [")
    for generated in (True, False):
        with pytest.raises(SizerError, match=rf"sky130\.toml: line {line + 1}: "):
            kits.load_kit("sky130", folder=folder, generated=generated)


def test_garbled_value_names_its_line(tmp_path):
    folder = kit_copy(tmp_path, "sg13g2", r"^a_beta_pct_um   = .*$", 'a_beta_pct_um   = "x"')
    text = (folder / "sg13g2.toml").read_text()
    line = 1 + text.splitlines().index('a_beta_pct_um   = "x"')
    with pytest.raises(SizerError, match=rf"sg13g2\.toml: line {line}: mismatch\.nmos\.a_beta_pct_um"):
        kits.load_kit("sg13g2", folder=folder)


def marker_lines(name):
    text = (ROOT / "kits" / f"{name}.toml").read_text()
    return kits.generated_span(name, text)


@pytest.mark.parametrize("first,second", [("BEGIN", "END"), ("END", "BEGIN")])
def test_swapped_or_doubled_markers_name_the_second(tmp_path, first, second):
    text = (ROOT / "kits" / "sky130.toml").read_text()
    marks = {"BEGIN": kits.GENERATED_BEGIN, "END": kits.GENERATED_END}
    text = text.replace(kits.GENERATED_BEGIN, "@@").replace(kits.GENERATED_END, "%%")
    text = text.replace("@@", marks[first]).replace("%%", marks[second])
    if first == "BEGIN":
        text = text.replace("[mismatch.pmos]", kits.GENERATED_BEGIN + "\n[mismatch.pmos]")
    (tmp_path / "sky130.toml").write_text(text)
    line = 1 + text.splitlines().index(kits.GENERATED_BEGIN, marker_lines("sky130")[0])
    with pytest.raises(SizerError, match=rf"sky130\.toml: line {line}: .*one begin marker "
                                         rf"followed by one end marker"):
        kits.load_kit("sky130", folder=tmp_path)


def test_missing_end_marker_is_refused(tmp_path):
    begin, _ = marker_lines("sky130")
    folder = kit_copy(tmp_path, "sky130", rf"^{re.escape(kits.GENERATED_END)}$", "")
    with pytest.raises(SizerError, match=rf"sky130\.toml: line {begin}: the generated mismatch"):
        kits.load_kit("sky130", folder=folder)


def test_section_outside_the_markers_is_refused(tmp_path):
    folder = kit_copy(tmp_path, "sky130", rf"^{re.escape(kits.GENERATED_BEGIN)}$|"
                      rf"^{re.escape(kits.GENERATED_END)}$", "", count=2)
    with pytest.raises(SizerError, match=r"sky130\.toml: line \d+: mismatch lies outside the generated"):
        kits.load_kit("sky130", folder=folder)


@pytest.mark.parametrize("old,new,message", [
    (r"^gate_v           = .*$", "gate_v           = { nmos = [0.84, 0.78], pmos = [0.64, 0.74, 0.74] }",
     r"spice\.mismatch\.gate_v must give 3 gate voltages"),
    (r"^gate_v           = .*$", "gate_v           = { nmos = [0.84, 0.78, 0.76] }",
     r"spice\.mismatch\.gate_v must name exactly nmos and pmos"),
    (r"^lengths_um       = .*$", "lengths_um       = [0.35, 1.1, 2.0]",
     r"spice\.mismatch\.lengths_um must be lengths of grid\.l_um"),
    (r"^drain_v          = .*$", "drain_v          = 0.0", r"spice\.mismatch\.drain_v must lie between"),
    (r"^model_a_vt_mv_um = .*$", "model_a_vt_mv_um = { nmos = 7.716, pmos = -1 }",
     r"spice\.mismatch\.model_a_vt_mv_um must give a positive number"),
    (r"^resistor_w_um    = .*$", "resistor_w_um    = [0.69]",
     r"spice\.mismatch\.resistor_w_um must be a list of at least 2 positive numbers"),
    (r"^resistor_w_um    = .*$", "resistor_w_um    = [0.69, 0.69, 1.41, -2.85]",
     r"spice\.mismatch\.resistor_w_um must be a list of at least 2 positive numbers"),
    (r"^resistor_l_um    = .*$", "resistor_l_um    = [5.0, 19.0, 19.0]",
     r"spice\.mismatch\.resistor_l_um must give one length to each of the 4 widths"),
    (r"^resistor_l_um    = .*$", "resistor_l_um    = [19.0, 19.0, 12.0, 5.0]",
     r"spice\.mismatch\.resistor_l_um gives areas W\*L from 13\.11 to 16\.92 um2, which must span a factor of 4"),
    (r"^resistor_w_um    = .*$", "resistor_w_um    = [0.69, 0.69, 2.85, 2.85]",
     r"spice\.mismatch\.resistor_l_um repeats a size"),
    (r"^resistor_line    = .*$", 'resistor_line    = "{name} {top} {bottom} {device} w={width} l={l}"',
     r"spice\.mismatch\.resistor_line may only use the fields"),
    (r"^resistor_line    = .*$", 'resistor_line    = "{name} {top} {device} w={w} l={l}"',
     r"spice\.mismatch\.resistor_line must hold \{bottom\}"),
    (r"^resistor_v       = .*$", "resistor_v       = 0.0", r"spice\.mismatch\.resistor_v must lie above 0"),
    (r"^model_a_r_pct_um = .*$", "model_a_r_pct_um = -6.5", r"spice\.mismatch\.model_a_r_pct_um must be positive"),
])
def test_garbled_bench_is_refused_with_its_line(tmp_path, old, new, message):
    folder = kit_copy(tmp_path, "sky130", old, new)
    with pytest.raises(SizerError, match=rf"sky130\.toml: line \d+: {message}"):
        kits.load_kit("sky130", folder=folder, generated=False)


@pytest.mark.parametrize("key", ["resistor_library", "resistor_section", "resistor_line",
                                 "resistor_l_um", "model_a_r_pct_um"])
def test_missing_resistor_bench_key_is_named(tmp_path, key):
    folder = kit_copy(tmp_path, "sg13g2", rf"^{key} +=.*\n", "")
    with pytest.raises(SizerError, match=rf"sg13g2\.toml: missing key spice\.mismatch\.{key}$"):
        kits.load_kit("sg13g2", folder=folder, generated=False)


def test_kit_without_bench_cannot_run_pairs(tmp_path):
    (tmp_path / "sky130.toml").write_text(
        re.sub(r"^\[spice\.mismatch\]\n(.+\n)+", "", without_section("sky130"), flags=re.M))
    kit = kits.load_kit("sky130", folder=tmp_path)
    assert kit.spice.mismatch is None
    with pytest.raises(SizerError, match=r"kit sky130: the kit file has no spice\.mismatch table"):
        mismatch.deck(kit, 250, 1)
    with pytest.raises(SizerError, match=r"kit sky130: the kit file has no spice\.mismatch table"):
        mismatch.resistor_deck(kit, 250, 1)


@pytest.mark.parametrize("name", kits.KNOWN_KITS)
def test_written_section_replaces_only_its_own_lines(tmp_path, name):
    kit = kits.load_kit(name, generated=False)
    result = synthetic_result(kit)
    (tmp_path / f"{name}.toml").write_text((ROOT / "kits" / f"{name}.toml").read_text())
    mismatch.write_section(kit, result, folder=tmp_path, check_folder=tmp_path / "check")
    first = (tmp_path / f"{name}.toml").read_text()
    mismatch.write_section(kit, result, folder=tmp_path, check_folder=tmp_path / "check")
    assert (tmp_path / f"{name}.toml").read_text() == first
    assert first.startswith(without_section(name))
    loaded = kits.load_kit(name, folder=tmp_path)
    assert loaded.mismatch_of("pmos").a_vt_mv_um == pytest.approx(5.0, abs=5e-4)
    assert loaded.mismatch_of("resistor").a_r_pct_um == pytest.approx(3.0, abs=5e-5)
    assert loaded.mismatch.seed == 5 and loaded.mismatch.pairs == 250


def test_section_is_appended_where_there_is_none(tmp_path):
    kit = kits.load_kit("sg13g2", generated=False)
    (tmp_path / "sg13g2.toml").write_text(without_section("sg13g2"))
    mismatch.write_section(kit, synthetic_result(kit), folder=tmp_path, check_folder=tmp_path / "check")
    text = (tmp_path / "sg13g2.toml").read_text()
    assert text.startswith(without_section("sg13g2") + "\n" + kits.GENERATED_BEGIN)
    assert kits.load_kit("sg13g2", folder=tmp_path).mismatch_of("nmos").a_vt_mv_um == pytest.approx(4.0)


# ---- Command line -------------------------------------------------------------
def test_nokit_is_refused_by_the_command(capsys):
    assert cli.main(["mismatch", "--kit", "nokit"]) == 2
    assert "unknown kit 'nokit'; the known kits are sky130, sg13g2" in capsys.readouterr().err


def test_too_few_pairs_are_refused_by_the_command(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(mismatch, "RUN_ROOT", tmp_path)
    assert cli.main(["mismatch", "--kit", "sky130", "--pairs", "200"]) == 2
    assert f"at least {mismatch.fewest_pairs()} pairs are needed" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


# ---- Monte Carlo rerun -------------------------------------------------------------
@pytest.fixture(scope="module")
def reruns(tmp_path_factory):
    """The recorded run of a kit again, from the seed and pair count of its kit file."""
    done = {}

    def rerun(name):
        if name in done:
            return done[name]
        kit = kits.load_kit(name)
        assert kit.mismatch is not None, f"kits/{name}.toml has no generated section; run make mismatch"
        started = time.monotonic()
        result = mismatch.measure(kit, kit.mismatch.pairs, kit.mismatch.seed,
                                  tmp_path_factory.mktemp(f"mismatch_{name}"))
        seconds = time.monotonic() - started
        for kind in kits.KINDS:
            device = result.devices[kind]
            for label, unit, found in (("A_VT", "mV um", device.vt_fit),
                                       ("A_beta", "% um", device.beta_fit)):
                FIGURES.append(f"mismatch {name} {device.device}: {label} {found.coefficient:.3f} "
                               f"{unit}, 95 % interval [{found.interval[0]:.3f}, "
                               f"{found.interval[1]:.3f}]")
        fingers = 2 * len(kits.KINDS) * len(kit.spice.mismatch.lengths_um) * kit.mismatch.pairs
        FIGURES.append(f"mismatch {name}: {fingers} fingers and the resistor pairs in two "
                       f"ngspice runs, {seconds:.0f} s")
        done[name] = kit, result
        return done[name]

    return rerun


@pytest.fixture(scope="module")
def resistor_reruns(tmp_path_factory):
    """The recorded resistor run of a kit again, apart from its MOS pairs."""
    done = {}

    def rerun(name):
        if name in done:
            return done[name]
        kit = kits.load_kit(name)
        assert kit.mismatch is not None, f"kits/{name}.toml has no generated section; run make mismatch"
        started = time.monotonic()
        version, result = mismatch.measure_resistor(kit, kit.mismatch.pairs, kit.mismatch.seed,
                                                    tmp_path_factory.mktemp(f"resistor_{name}"))
        seconds = time.monotonic() - started
        found = result.fit
        FIGURES.append(f"mismatch {name} {kit.resistor}: A_R {found.coefficient:.4f} % um, "
                       f"95 % interval [{found.interval[0]:.4f}, {found.interval[1]:.4f}]")
        count = 2 * len(kit.spice.mismatch.resistor.widths_um) * kit.mismatch.pairs
        FIGURES.append(f"mismatch {name}: {count} resistors in one ngspice run, {seconds:.0f} s")
        done[name] = kit, version, result
        return done[name]

    return rerun


@pytest.mark.spice
@pytest.mark.parametrize("name", kits.KNOWN_KITS)
def test_rerun_gives_the_recorded_section(reruns, name):
    kit, result = reruns(name)
    for kind in kits.KINDS:
        device = result.devices[kind]
        record = kit.mismatch_of(kind)
        assert round(device.vt_fit.coefficient, 3) == record.a_vt_mv_um
        assert round(device.beta_fit.coefficient, 4) == record.a_beta_pct_um
    assert mismatch.section(kit, result) == mismatch.recorded_section(ROOT / "kits" / f"{name}.toml")


@pytest.mark.spice
@pytest.mark.parametrize("name", kits.KNOWN_KITS)
def test_rerun_intervals_are_within_ten_percent(reruns, name):
    kit, result = reruns(name)
    for device in result.devices.values():
        for found in (device.vt_fit, device.beta_fit):
            mismatch.check_interval(found.coefficient, *found.interval)


@pytest.mark.spice
@pytest.mark.parametrize("kind", kits.KINDS)
def test_sky130_a_vt_is_the_hand_value(reruns, kind):
    kit, result = reruns("sky130")
    hand = kit.spice.mismatch.model_a_vt_mv_um[kind]
    found = result.devices[kind].vt_fit.coefficient
    FIGURES.append(f"mismatch sky130 {kind}: A_VT {found:.3f} mV um against sqrt(2) sw_mm_vth0 "
                   f"{hand:.3f} mV um, {(found / hand - 1) * 100:+.1f} %")
    assert found == pytest.approx(hand, rel=HAND_TOLERANCE)


@pytest.mark.spice
@pytest.mark.parametrize("name", kits.KNOWN_KITS)
def test_resistor_rerun_gives_the_recorded_table(resistor_reruns, name):
    kit, version, result = resistor_reruns(name)
    record = kit.mismatch_of("resistor")
    assert version == kit.mismatch.ngspice
    assert round(result.fit.coefficient, 4) == record.a_r_pct_um
    assert tuple(round(value, 4) for value in result.fit.interval) == record.a_r_interval
    recorded = mismatch.recorded_section(ROOT / "kits" / f"{name}.toml")
    assert mismatch.resistor_block(kit, result) + kits.GENERATED_END + "\n" in recorded


@pytest.mark.spice
@pytest.mark.parametrize("name", kits.KNOWN_KITS)
def test_resistor_rerun_interval_is_within_ten_percent(resistor_reruns, name):
    kit, version, result = resistor_reruns(name)
    mismatch.check_interval(result.fit.coefficient, *result.fit.interval)


@pytest.mark.spice
def test_sky130_a_r_is_the_model_value(resistor_reruns):
    kit, version, result = resistor_reruns("sky130")
    model = kit.spice.mismatch.resistor.model_a_r_pct_um
    found = result.fit.coefficient
    FIGURES.append(f"mismatch sky130 {kit.resistor}: A_R {found:.4f} % um against sqrt(2) "
                   f"sw_mm {model:.3f} % um, {(found / model - 1) * 100:+.1f} %")
    assert found == pytest.approx(model, rel=HAND_TOLERANCE)


@pytest.mark.spice
def test_sg13g2_a_r_follows_the_rppd_draws(resistor_reruns):
    """The r3_cmc model of rppd also draws w and l by smm_w and smm_l (0.01 um^1.5),
    which add 1/w + 1/l (% um)^2 to the square of the sheet term. The contacts have
    no draw, so the fit may lie below this."""
    kit, version, result = resistor_reruns("sg13g2")
    sheet = kit.spice.mismatch.resistor.model_a_r_pct_um
    shapes = resistor_shapes(kit)
    scale = [1 / math.sqrt(width * length) for width, length in shapes]
    each = [math.sqrt(sheet ** 2 + 2 / width + 2 / length) for width, length in shapes]
    model = sum(a * s * s for a, s in zip(each, scale)) / sum(s * s for s in scale)
    found = result.fit.coefficient
    FIGURES.append(f"mismatch sg13g2 {kit.resistor}: A_R {found:.4f} % um against "
                   f"{model:.3f} % um from smm_rsh, smm_w and smm_l ({(found / model - 1) * 100:+.1f} %) "
                   f"and {sheet:.3f} % um from smm_rsh alone ({(found / sheet - 1) * 100:+.1f} %)")
    assert found == pytest.approx(model, rel=HAND_TOLERANCE)
