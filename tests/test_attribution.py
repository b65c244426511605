# ----------------------------------------------------------------------
# test_attribution.py  Device groups, mult variants and variance split
# ----------------------------------------------------------------------
import math
import re
import tomllib

import pytest

from conftest import CASES, ROOT, run_ngspice
from nickel_sizer import attribution, kits, spice
from nickel_sizer.attribution import ALL, HUGE_MULT
from nickel_sizer.errors import SizerError

SCHEMATIC_GROUPS = {
    "XMTI1": "transconductor", "XMSIA": "switch", "XMLIA": "lift", "XRLIP": "load",
    "XMKIA": "lo_coupling", "XRKIA": "lo_coupling", "XMCP": "bias", "XRBP": "bias",
    "XMWB": "bias", "XMNI0": "bias",
}
EXTRACTED_GROUPS = {
    "X6": "transconductor", "X33": "switch", "X2": "lift", "X220": "load", "X485": "load",
    "X27": "lo_coupling", "X208": "lo_coupling", "X9": "bias", "X673": "bias",
    "X75": "bias", "X145": "bias", "X207": "bias",
}


@pytest.fixture(scope="module")
def kit():
    return kits.load_kit("sky130")


def read(name, kit):
    return attribution.classify(attribution.read_netlist(CASES / name, kit))


def mult_of(device):
    return device.params.get("mult")


# ---- Groups -----------------------------------------------------------------

@pytest.mark.parametrize("case, expected", [("attribution_schematic.spice", SCHEMATIC_GROUPS),
                                            ("attribution_extracted.spice", EXTRACTED_GROUPS)])
def test_groups_of_both_name_styles(kit, case, expected):
    netlist = read(case, kit)
    assert {device.name: device.group for device in netlist.devices} == expected
    assert {device.group for device in netlist.devices} == set(attribution.GROUPS)


def test_extracted_case_reads_continuations_and_parasitics(kit):
    netlist = read("attribution_extracted.spice", kit)
    devices = {device.name: device for device in netlist.devices}
    assert mult_of(devices["X33"]) == "12"
    assert devices["X2"].params["w"] == "5"
    assert devices["X485"].model == "sky130_fd_pr__res_xhigh_po_0p69"
    assert netlist.parasitics == 3


def test_device_on_channel_net_without_rule_fails(kit):
    with pytest.raises(SizerError, match=r"line 4: XMCAP .*fits no group"):
        read("attribution_no_rule.spice", kit)


def test_device_fitting_two_rules_fails(kit):
    with pytest.raises(SizerError) as error:
        read("attribution_two_rules.spice", kit)
    message = str(error.value)
    assert "2 devices not in exactly one group" in message
    assert "XMTX" in message and "transconductor and lift" in message
    assert "XRX" in message and "load and lo_coupling" in message


def test_garbled_case_fails(kit):
    with pytest.raises(SizerError, match=r"line 4: .*XMTI2 has 3 nets, not 4"):
        read("attribution_garbled.spice", kit)


@pytest.mark.parametrize("card, reason", [
    ("XM1 if_ip gp sia vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 mult=", "not a name=value"),
    ("XM1 if_ip gp sia vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 mult=1x2", "not a number"),
    ("XM1 if_ip gp sia vss sky130_fd_pr__nfet_01v8_lvt w=5 w=5", "sets w twice"),
    ("XM1 if_ip gp sia vss sky130_fd_pr__nfet_01v8_hvt w=5 l=0.35", "whose mismatch follows mult"),
    ("XM1 w=5 l=0.35", "no nets or no model"),
    ("MM1 if_ip gp sia vss nmos w=5 l=0.35", "unexpected element MM1"),
    ("C1 if_ip vss", "not 'name net net value'"),
    (".param w=5", "unexpected control line"),
    ("+ w=5", "continuation line with nothing to continue"),
])
def test_unreadable_card_fails(kit, tmp_path, card, reason):
    path = tmp_path / "case.spice"
    before = "" if card.startswith("+") else ".subckt mixcase if_ip vss\n"
    path.write_text(f"{before}{card}\n.ends mixcase\n")
    with pytest.raises(SizerError, match=re.escape(reason)):
        attribution.read_netlist(path, kit)


def test_repeated_device_name_fails(kit, tmp_path):
    path = tmp_path / "case.spice"
    line = "XRBP vb gp vss sky130_fd_pr__res_xhigh_po w=0.35 l=4 mult=1\n"
    path.write_text(f".subckt mixcase vb\n{line}{line}.ends mixcase\n")
    with pytest.raises(SizerError, match="device names repeat: xrbp"):
        attribution.read_netlist(path, kit)


def test_built_netlists_classify(kit):
    netlist = attribution.classify(attribution.read_netlist(ROOT / "views/sky130/qmixer.spice", kit))
    counts = {group: netlist.count(group) for group in attribution.GROUPS}
    assert counts == {"transconductor": 8, "switch": 4, "lift": 4, "load": 4,
                      "lo_coupling": 8, "bias": 34}


# ---- Variants -------------------------------------------------------------------

@pytest.mark.parametrize("case", ["attribution_schematic.spice", "attribution_extracted.spice"])
@pytest.mark.parametrize("group", attribution.GROUPS)
def test_variant_keeps_group_and_silences_the_rest(kit, tmp_path, case, group):
    netlist = read(case, kit)
    path = tmp_path / case
    path.write_text(attribution.variant_text(netlist, group))
    attribution.check_variant(netlist, group, path, kit)

    variant = attribution.read_netlist(path, kit)
    for before, after in zip(netlist.devices, variant.devices):
        if before.group == group:
            assert after.params == before.params
        else:
            assert mult_of(after) == HUGE_MULT
            assert after.params.get("m") == before.params.get("m")


def test_all_group_variant_is_the_netlist(kit):
    netlist = read("attribution_extracted.spice", kit)
    assert attribution.variant_text(netlist, ALL) == (CASES / "attribution_extracted.spice").read_text()


def test_mult_is_replaced_or_appended(kit):
    text = attribution.variant_text(read("attribution_extracted.spice", kit), "transconductor")
    lines = text.splitlines()
    assert "+ m=12 mult=1e12" in lines
    assert "+ w=5 l=0.5 m=24 mult=1e12" in lines
    assert "X220 vdd if_ip vss sky130_fd_pr__res_xhigh_po_0p69 l=19.03 mult=1e12" in lines
    assert ("+ sky130_fd_pr__res_xhigh_po_0p69 l=19.03 mult=1e12 $ second segment of the leg"
            in lines)
    assert any(line.startswith("X6 ") and line.endswith("m=16 mult=16") for line in lines)


def test_schematic_mult_replaced_and_m_kept(kit):
    text = attribution.variant_text(read("attribution_schematic.spice", kit), "load")
    assert "XRLIP vdd if_ip vss sky130_fd_pr__res_xhigh_po w=0.69 l=19.03 m=2 mult=2\n" in text
    assert ("XMTI1 if_ip gp sia vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=16 mult=1e12 "
            "ad=0.7703" in text)


def test_mult_set_twice_fails(kit, tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(".subckt mixcase vb\nXRBP vb gp vss sky130_fd_pr__res_xhigh_po w=0.35 l=4\n"
                    "+ mult=1 MULT=2\n.ends mixcase\n")
    with pytest.raises(SizerError, match="sets mult twice"):
        attribution.read_netlist(path, kit)


def test_variant_config_copies_bench_and_spice(tmp_path):
    text = attribution.variant_config(ROOT / "signoff/qmixer_sky130.toml", "lift",
                                      "build/attribution/lift/qmixer.spice",
                                      "build/attribution/lift/qmixer_pex.spice")
    config = tomllib.loads(text)
    project = tomllib.loads((ROOT / "signoff/qmixer_sky130.toml").read_text())
    conv = next(bench for bench in project["bench"] if bench["name"] == "conv")
    assert config["include"] == "signoff/qmixer_sky130.limits.toml"
    assert config["bench"] == [conv]
    assert config["spice"] == project["spice"]
    assert config["cell"] == [dict(project["cell"][0],
                                   schematic="build/attribution/lift/qmixer.spice",
                                   extracted="build/attribution/lift/qmixer_pex.spice")]
    assert "fault" not in config and "spec" not in config


# ---- Variance split ---------------------------------------------------------------

WIDE   = [1.0, 2.0, 3.0, 4.0]
NARROW = [0.0, 0.0, 1.0, 1.0]


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_split_of_unequal_groups(order):
    values = {"wide": WIDE, "narrow": NARROW}
    samples = {group: values[group] for group in order}
    samples[ALL] = [1.0, 2.0, 4.0, 5.0]
    rows, total = attribution.split(samples)
    assert rows["wide"]["variance"] == pytest.approx(5 / 3)
    assert rows["narrow"]["variance"] == pytest.approx(1 / 3)
    assert rows["wide"]["share"] == pytest.approx(0.5)
    assert rows["narrow"]["share"] == pytest.approx(0.1)
    assert rows["wide"]["sigma"] == pytest.approx(math.sqrt(5 / 3))
    assert rows["wide"]["mean"] == pytest.approx(2.5)
    assert total["sum"] == pytest.approx(2.0)
    assert total["all"] == pytest.approx(10 / 3)
    assert total["difference"] == pytest.approx(2.0 - 10 / 3)


@pytest.mark.parametrize("whole, difference", [([1.0, 2.0, 4.0, 5.0], 2.0 - 10 / 3),
                                               ([1.0, 1.0, 2.0, 2.0], 2.0 - 1 / 3)])
def test_sum_against_all_in_both_directions(whole, difference):
    _, total = attribution.split({"wide": WIDE, "narrow": NARROW, ALL: whole})
    assert total["difference"] == pytest.approx(difference)
    assert (total["difference"] > 0) == (difference > 0)


def test_additive_groups_leave_covariance_and_no_residual():
    nominal = 0.01
    samples = {"wide": [nominal + value for value in WIDE],
               "narrow": [nominal + value for value in NARROW]}
    samples[ALL] = [nominal + a + b for a, b in zip(WIDE, NARROW)]
    covariance, residual = attribution.cross_terms(samples, nominal)
    _, total = attribution.split(samples)
    assert covariance == pytest.approx(2 * 2 / 3)
    assert total["difference"] == pytest.approx(-covariance)
    assert residual == pytest.approx(0.0, abs=1e-12)


def test_residual_of_an_interaction():
    samples = {"wide": WIDE, "narrow": NARROW, ALL: [1.0, 2.0, 4.0, 6.0]}
    _, residual = attribution.cross_terms(samples, 0.0)
    assert residual == pytest.approx(math.sqrt(variance_of([0.0, 0.0, 0.0, 1.0])))


def variance_of(values):
    centre = sum(values) / len(values)
    return sum((value - centre) ** 2 for value in values) / (len(values) - 1)


def test_three_sigma_uses_the_sample_sigma():
    """16 samples and the span that signoff sim printed for them (schematic, tt)."""
    values = [0.0880776, 0.0346506, 0.0370419, -0.200545, -0.0366976, 0.0994606, -0.0985117,
              0.0218875, 0.006728, 0.0866026, 0.137656, 0.177416, 0.077846, 0.00231908,
              -0.144636, -0.0986581]
    low, high = attribution.three_sigma(values)
    assert low == pytest.approx(-0.3021450047593491, abs=1e-12)
    assert high == pytest.approx(0.3259746897593491, abs=1e-12)


def test_split_needs_spread():
    with pytest.raises(SizerError, match="no spread"):
        attribution.split({"wide": WIDE, ALL: [1.0, 1.0, 1.0]})
    with pytest.raises(SizerError, match="two samples or more"):
        attribution.split({"wide": [1.0], ALL: [1.0, 2.0]})


# ---- signoff output ---------------------------------------------------------------

def sample_folder(tmp_path, values, extra=""):
    for index, value in enumerate(values, start=1):
        folder = tmp_path / "spec" / "conv" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"gain_db = 6.1\niq_imbalance_db = {value}\n{extra}")
    return tmp_path


def test_sample_values_read_in_order(tmp_path):
    out = sample_folder(tmp_path, [0.1, -0.2, 0.3])
    assert attribution.sample_values(out, 3) == [0.1, -0.2, 0.3]


def test_missing_or_doubled_sample_fails(tmp_path):
    out = sample_folder(tmp_path / "short", [0.1, -0.2])
    with pytest.raises(SizerError, match="cannot read"):
        attribution.sample_values(out, 3)
    out = sample_folder(tmp_path / "doubled", [0.1], extra="iq_imbalance_db = 0.2\n")
    with pytest.raises(SizerError, match="2 lines of iq_imbalance_db"):
        attribution.sample_values(out, 1)
    out = sample_folder(tmp_path / "long", [0.1, 0.2])
    with pytest.raises(SizerError, match="more samples"):
        attribution.sample_values(out, 1)


@pytest.mark.parametrize("code, output, passes", [
    (0, "row iq_imbalance, met on the schematic: 0.3 dB\n", True),
    (1, "row iq_imbalance, missed on the schematic: 0.6 dB\n", True),
    (1, "row iq_imbalance, met: 0.3 dB\nSIGNOFF ERROR\n", False),
    (1, "row iq_imbalance, could not run: sample 3 failed\n", False),
    (2, "row iq_imbalance, missed: 0.6 dB\n", False),
    (0, "", True),
])
def test_signoff_exit(tmp_path, code, output, passes):
    run = attribution.Run("schematic", "lift", tmp_path / "lift.toml", tmp_path / "lift")
    if passes:
        attribution.check_exit(run, code, output, tmp_path / "lift.log")
    else:
        with pytest.raises(SizerError, match=f"exited {code}"):
            attribution.check_exit(run, code, output, tmp_path / "lift.log")


# ---- The mult claim in ngspice ----------------------------------------------------

CLAIM_DEVICES = [
    ("vn", "dn 0.3", "xn dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=2 mult={mult}"),
    ("vp", "dp -0.3", "xp dp 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=2 mult={mult}"),
    ("vr", "r 0.3", "xr r 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=19.03 m=2 mult={mult}"),
    ("vs", "s 0.3", "xs s 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=19.03 mult={mult}"),
]


def claim_deck(kit, mismatch, huge):
    """One op of four independent devices; those named in huge get the huge mult."""
    header = spice.corner_header(kit, "tt", "nom")
    header = [line.replace("MC_MM_SWITCH=0", f"MC_MM_SWITCH={int(mismatch)}") for line in header]
    lines = ["* mult claim"] + header + [".option seed=3", ".temp 27", "vg g 0 0.45"]
    for source, supply, device in CLAIM_DEVICES:
        node, level = supply.split()
        lines.append(f"{source} {node} 0 {level}")
        lines.append(device.format(mult=HUGE_MULT if source in huge else "2"))
    probes = " ".join(f"i({source})" for source, _, _ in CLAIM_DEVICES)
    lines += [".control", "set numdgt=12", "op", f"print {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents(output):
    found = dict(re.findall(r"^i\((v\w)\) = (\S+)", output, re.M))
    assert set(found) == {source for source, _, _ in CLAIM_DEVICES}, output[-500:]
    return {source: float(value) for source, value in found.items()}


@pytest.fixture(scope="module")
def claim_runs(tmp_path_factory, kit):
    runs = {}
    for mismatch in (False, True):
        for huge in ((), ("vp",), ("vn", "vp", "vr", "vs")):
            folder = tmp_path_factory.mktemp("claim")
            runs[mismatch, huge] = currents(run_ngspice(folder, claim_deck(kit, mismatch, huge)))
    return runs


@pytest.mark.spice
def test_huge_mult_keeps_the_nominal_point(claim_runs):
    assert claim_runs[False, ("vn", "vp", "vr", "vs")] == claim_runs[False, ()]


@pytest.mark.spice
def test_huge_mult_removes_the_draw_and_keeps_the_others(claim_runs):
    nominal = claim_runs[False, ()]
    drawn = claim_runs[True, ()]
    one_off = claim_runs[True, ("vp",)]
    for source in nominal:
        assert abs(drawn[source] / nominal[source] - 1) > 1e-4, f"{source} drew no mismatch"
    assert one_off["vp"] == pytest.approx(nominal["vp"], rel=1e-5)
    for source in ("vn", "vr", "vs"):
        assert one_off[source] == drawn[source]
    for source, value in claim_runs[True, ("vn", "vp", "vr", "vs")].items():
        assert value == pytest.approx(nominal[source], rel=1e-5)


MIXER_SOURCES = [
    "vdd vdd 0 0.6", "vss vss 0 0", "vrfp rf_p 0 0.05", "vrfn rf_n 0 0.05",
    "vlip lo_ip 0 0.3", "vlin lo_in 0 0.3", "vlqp lo_qp 0 0.3", "vlqn lo_qn 0 0.3",
    "vt0 trim0 0 0", "vt1 trim1 0 0", "vt2 trim2 0 0", "vt3 trim3 0 0.6",
    "xdut vdd vss rf_p rf_n lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn "
    "trim0 trim1 trim2 trim3 qmixer",
]


def mixer_point(kit, folder, netlist_path, mismatch):
    header = spice.corner_header(kit, "tt", "nom")
    header = [line.replace("MC_MM_SWITCH=0", f"MC_MM_SWITCH={int(mismatch)}") for line in header]
    lines = (["* qmixer operating point"] + header +
             [".option seed=1", ".temp 27", f".include {netlist_path}"] + MIXER_SOURCES +
             [".control", "set numdgt=12", "op", "print all", ".endc", ".end"])
    output = run_ngspice(folder, "\n".join(lines) + "\n")
    point = {name: float(value) for name, value in
             re.findall(r"^(\S+) = (\S+)$", output, re.M) if "#" not in name}
    assert "xdut.gp" in point and "xdut.sia" in point, output[-500:]
    return point


def close(first, second, volts):
    assert first.keys() == second.keys()
    return max(abs(first[name] - second[name]) for name in first) <= volts


@pytest.mark.spice
def test_mixer_operating_point_under_huge_mult(kit, tmp_path):
    """The sized mixer at tt: every device at the huge mult keeps the point with
    mismatch off, and with it on returns the point that mismatch had moved."""
    netlist = attribution.classify(attribution.read_netlist(ROOT / "views/sky130/qmixer.spice", kit))
    silenced = tmp_path / "silenced.spice"
    silenced.write_text(attribution.variant_text(netlist, "no group"))
    original = ROOT / "views/sky130/qmixer.spice"

    nominal = mixer_point(kit, tmp_path / "nominal", original, False)
    assert close(mixer_point(kit, tmp_path / "silenced_off", silenced, False), nominal, 1e-12)
    assert not close(mixer_point(kit, tmp_path / "drawn", original, True), nominal, 1e-4)
    assert close(mixer_point(kit, tmp_path / "silenced_on", silenced, True), nominal, 1e-6)
