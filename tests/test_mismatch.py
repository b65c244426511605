# ----------------------------------------------------------------------
# test_mismatch.py  Pelgrom fit, kit file section and Monte Carlo rerun
# ----------------------------------------------------------------------
import math
import re
import time

import numpy
import pytest

from conftest import FIGURES, ROOT
from nickel_sizer import cli, kits, mismatch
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
    return mismatch.Result(kit.name, pairs, seed, "ngspice-45", devices)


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
    with pytest.raises(SizerError, match=r"kit sky130: .*no mismatch section; run make mismatch"):
        kit.mismatch_of("nmos")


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
])
def test_garbled_bench_is_refused_with_its_line(tmp_path, old, new, message):
    folder = kit_copy(tmp_path, "sky130", old, new)
    with pytest.raises(SizerError, match=rf"sky130\.toml: line \d+: {message}"):
        kits.load_kit("sky130", folder=folder, generated=False)


def test_kit_without_bench_cannot_run_pairs(tmp_path):
    (tmp_path / "sky130.toml").write_text(
        re.sub(r"^\[spice\.mismatch\]\n(.+\n)+", "", without_section("sky130"), flags=re.M))
    kit = kits.load_kit("sky130", folder=tmp_path)
    assert kit.spice.mismatch is None
    with pytest.raises(SizerError, match=r"kit sky130: the kit file has no spice\.mismatch table"):
        mismatch.deck(kit, 250, 1)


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
        FIGURES.append(f"mismatch {name}: {fingers} fingers in one ngspice run, {seconds:.0f} s")
        done[name] = kit, result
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
