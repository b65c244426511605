# ----------------------------------------------------------------------
# test_coherent.py  Single-bin DFT and the conv bench figures
# ----------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys

import numpy
import pytest

from conftest import CASES, FIGURES, ROOT, run_ngspice
from nickel_sizer import bench_post, coherent
from nickel_sizer.errors import SizerError

FRF     = 1575.95e6
FLO     = 1571.65e6
FIF     = 4.3e6
WINDOW  = 2 / FIF
START   = 150e-9
POINTS  = 16384
ARF     = math.sqrt(2 * 50 * 1e-3 * 10 ** (-40 / 10))


def record():
    return START + WINDOW * numpy.arange(POINTS + 1) / POINTS


def cosine(time, amplitude, frequency, degrees):
    return amplitude * numpy.cos(2 * math.pi * frequency * (time - START) + math.radians(degrees))


def conv_wave(gain_i=3.0, gain_q=3.0, phase_i=-30.0, phase_q=60.0, time=None):
    """Differential RF and IF tones with LO and IF-harmonic residue."""
    time = record() if time is None else time
    rf = cosine(time, ARF, FRF, 25.0)
    if_i = cosine(time, gain_i * ARF, FIF, phase_i)
    if_q = cosine(time, gain_q * ARF, FIF, phase_q)
    residue = cosine(time, 2e-3, FLO, 10.0) + cosine(time, 1e-4, 2 * FIF, 0.0)
    return time, {
        "if_ip": 0.40 + if_i / 2 + residue, "if_in": 0.40 - if_i / 2,
        "if_qp": 0.40 + if_q / 2 + residue, "if_qn": 0.40 - if_q / 2,
        "rf_p": rf / 2, "rf_n": -rf / 2,
    }


def write_wave(path, time, wave, columns=bench_post.CONV_COLUMNS):
    rows = numpy.column_stack([array for name in columns for array in (time, wave[name])])
    numpy.savetxt(path, rows, fmt="%.12e")
    return path


def post(folder, *args):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "nickel_sizer.bench_post", "conv", *args],
                          env=environment, capture_output=True, text=True)


@pytest.fixture
def main_in(monkeypatch, capsys):
    """bench_post.main run in this process against one folder."""
    def run(folder, *args):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        code = bench_post.main(["conv", *args])
        captured = capsys.readouterr()
        return code, captured.out, captured.err
    return run


@pytest.fixture(scope="module")
def standard_wave(tmp_path_factory):
    return write_wave(tmp_path_factory.mktemp("wave") / "conv_wave.txt", *conv_wave(2.5, 2.0))


def figures_of(path):
    return bench_post.conv_figures(path, FRF, FLO, FIF, WINDOW)


# ----------------------------------------------------------------------
# Tone recovery
# ----------------------------------------------------------------------

def test_tone_amplitude_and_phase_exact():
    time = record()
    values = 0.3 + cosine(time, 0.0123, FIF, 37.0) + cosine(time, 0.05, FLO, 0.0)
    found = coherent.tone(time, values, FIF, WINDOW)
    assert abs(found) == pytest.approx(0.0123, rel=1e-9)
    assert math.degrees(numpy.angle(found)) == pytest.approx(37.0, abs=1e-6)


def test_conv_figures_exact(tmp_path):
    path = write_wave(tmp_path / "conv_wave.txt", *conv_wave(2.5, 2.0, -30.0, 60.0))
    figures = figures_of(path)
    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(2.5), abs=1e-6)
    assert figures["gain_q_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-6)
    assert figures["iq_phase_deg"] == pytest.approx(90.0, abs=1e-6)


def test_main_prints_figures(standard_wave):
    result = post(standard_wave.parent)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"gain_db", "gain_i_db", "gain_q_db", "iq_imbalance_db", "iq_phase_deg"}
    assert float(printed["gain_db"]) == pytest.approx(20 * math.log10(2.0), abs=1e-4)


# ----------------------------------------------------------------------
# Worse of I and Q, imbalance and phase sense
# ----------------------------------------------------------------------

@pytest.mark.parametrize("gain_i, gain_q, worse", [(2.0, 2.5, "gain_i_db"), (2.5, 2.0, "gain_q_db")])
def test_gain_is_worse_channel(tmp_path, gain_i, gain_q, worse):
    figures = figures_of(write_wave(tmp_path / "conv_wave.txt", *conv_wave(gain_i, gain_q)))
    assert figures["gain_db"] == figures[worse]
    assert figures["iq_imbalance_db"] == pytest.approx(20 * math.log10(gain_i / gain_q), abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0), (-3.0, -2.5), (-2.5, -3.0)])
def test_worse_picks_lower(first, second):
    assert coherent.worse(first, second) == min(first, second)


@pytest.mark.parametrize("first, second", [(float("nan"), 2.0), (2.0, float("nan"))])
def test_worse_never_passes_nan(first, second):
    assert math.isnan(coherent.worse(first, second))


def test_swapped_q_sign_reads_minus_90(tmp_path):
    time, wave = conv_wave()
    wave["if_qp"], wave["if_qn"] = wave["if_qn"], wave["if_qp"]
    figures = figures_of(write_wave(tmp_path / "conv_wave.txt", time, wave))
    assert figures["iq_phase_deg"] == pytest.approx(-90.0, abs=1e-6)


@pytest.mark.parametrize("phase_i, phase_q, expected", [
    (170.0, -100.0, 90.0), (-100.0, 170.0, -90.0),
    (-170.0, 100.0, -90.0), (100.0, -170.0, 90.0),
])
def test_phase_wraps_across_180(tmp_path, phase_i, phase_q, expected):
    figures = figures_of(write_wave(tmp_path / "conv_wave.txt",
                                    *conv_wave(phase_i=phase_i, phase_q=phase_q)))
    assert figures["iq_phase_deg"] == pytest.approx(expected, abs=1e-6)


# ----------------------------------------------------------------------
# Window and record limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("extra", [0.0009, -0.0009])
def test_window_inside_tolerance_accepted(extra):
    coherent.check_window(WINDOW, {"RF": FRF, "IF": (2 + extra) / WINDOW})


@pytest.mark.parametrize("tones", [
    {"RF": (733 + 0.0011) / WINDOW, "IF": FIF},
    {"RF": FRF, "IF": (2 - 0.0011) / WINDOW},
    {"RF": FRF, "IF": 0.4 / WINDOW},
])
def test_window_past_tolerance_refused(tones):
    with pytest.raises(SizerError, match="not a whole number"):
        coherent.check_window(WINDOW, tones)


def test_window_without_whole_cycles_refused(standard_wave, main_in):
    code, _, error = main_in(standard_wave.parent, "--window", str(2.5 / FIF))
    assert code == 1
    assert "not a whole number" in error


@pytest.mark.parametrize("short, accepted", [(1.4, True), (1.6, False)])
def test_record_cover_limit(short, accepted):
    step = WINDOW / POINTS
    time = START + step * numpy.arange(POINTS - 1)
    time = numpy.append(time, START + WINDOW - short * step)
    if accepted:
        coherent.check_cover(time, WINDOW)
    else:
        with pytest.raises(SizerError, match="shorter than"):
            coherent.check_cover(time, WINDOW)


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("normal_steps, accepted", [(POINTS - 4, True), (POINTS - 6, False)])
def test_record_cover_uses_widest_step(wide_first, normal_steps, accepted):
    step = WINDOW / POINTS
    steps = [numpy.full(normal_steps, step), [2 * step]]
    steps = numpy.concatenate(steps[::-1] if wide_first else steps)
    time = START + numpy.concatenate([[0.0], numpy.cumsum(steps)])
    if accepted:
        coherent.check_cover(time, WINDOW)
    else:
        with pytest.raises(SizerError, match="shorter than"):
            coherent.check_cover(time, WINDOW)


def test_half_record_refused(tmp_path, standard_wave, main_in):
    rows = standard_wave.read_text().splitlines()
    (tmp_path / "conv_wave.txt").write_text("\n".join(rows[: POINTS // 2]) + "\n")
    code, _, error = main_in(tmp_path)
    assert code == 1
    assert "shorter than" in error


# ----------------------------------------------------------------------
# Missing and garbled waveforms
# ----------------------------------------------------------------------

def test_missing_wave_refused(tmp_path):
    result = post(tmp_path)
    assert result.returncode == 1
    assert "conv_wave.txt" in result.stderr and "cannot read" in result.stderr
    assert "Traceback" not in result.stderr


@pytest.mark.parametrize("damage, words", [
    (lambda rows: rows[:40] + [rows[40].replace("e", "x", 1)] + rows[41:], "line 41: not a row"),
    (lambda rows: rows[:40] + [" ".join(rows[40].split()[:-2])] + rows[41:], "line 41: 10 columns"),
    (lambda rows: rows[:10], "only 10 rows"),
    (lambda rows: [], "only 0 rows"),
    (lambda rows: rows[:40] + [rows[38]] + rows[41:], "time does not increase"),
])
def test_garbled_wave_refused(tmp_path, standard_wave, main_in, damage, words):
    path = tmp_path / "conv_wave.txt"
    path.write_text("\n".join(damage(standard_wave.read_text().splitlines())) + "\n")
    with pytest.raises(SizerError, match=words):
        figures_of(path)
    code, output, error = main_in(tmp_path)
    assert code == 1
    assert str(path) in error and not output


def test_silent_rf_refused(tmp_path):
    time, wave = conv_wave()
    wave["rf_p"] = wave["rf_n"] = numpy.zeros_like(time)
    with pytest.raises(SizerError, match="no RF tone"):
        figures_of(write_wave(tmp_path / "conv_wave.txt", time, wave))


def test_rf_offset_without_tone_refused(tmp_path):
    time, wave = conv_wave()
    wave["rf_p"] = numpy.full_like(time, 1e-3)
    wave["rf_n"] = numpy.zeros_like(time)
    with pytest.raises(SizerError, match="no RF tone"):
        figures_of(write_wave(tmp_path / "conv_wave.txt", time, wave))


# ----------------------------------------------------------------------
# Conv bench against ngspice fourier and the hand value
# ----------------------------------------------------------------------

TRANSCONDUCTOR = "@m.xdut.xmti1.msky130_fd_pr__nfet_01v8_lvt"
OFF_PARTNER    = "@m.xdut.xmti4.msky130_fd_pr__nfet_01v8_lvt"
SWITCH_GATES   = {"xdut.gia": "{vdd}", "xdut.gib": "0", "xdut.gqa": "{vdd}", "xdut.gqb": "0"}
NETLIST        = ROOT / "views" / "sky130" / "qmixer.spice"
IF_LOAD_F      = 0.5e-12


def bench_parts(lib):
    """Header lines that sign-off adds, then the bench netlist and control."""
    bench = (ROOT / "benches" / "sky130" / "conv.sp").read_text().splitlines()
    control = bench.index(".control")
    header = [bench[0], f".lib {lib} tt", ".param vdd=0.6", ".temp 27", f".include {NETLIST}"]
    return header, bench[1:control], bench[control:]


def op_probes():
    return [f"print {TRANSCONDUCTOR}[gm] {TRANSCONDUCTOR}[id] {OFF_PARTNER}[id]",
            "print v(vdd) v(if_ip)"]


def conv_deck(lib):
    header, netlist, control = bench_parts(lib)
    netlist = netlist + [".csparam rf_amplitude = {arf}"]

    # ---- Fourier of the record ----
    # The default fourier grid of 200 points aliases the LO residue on the
    # IF nodes, so the grid is set to the linearized step instead. The gate
    # nodes are read before linearize, which keeps only the bench's vectors.
    linearize = next(index for index, line in enumerate(control) if line.startswith("linearize"))
    control[linearize:linearize] = [
        "meas tran if_running avg v(if_ip) from=150n to=615.1163n",
        'echo "if_running = $&if_running"',
        "set fourgridsize=8192",
        "let rf_diff = v(rf_p) - v(rf_n)",
        "let gate_diff = v(xdut.gp) - v(xdut.gn)",
        f"fourier {FRF:g} rf_diff gate_diff",
    ]
    wrdata = next(index for index, line in enumerate(control) if line.startswith("wrdata"))
    control[wrdata + 1:wrdata + 1] = [
        "let if_i = v(if_ip) - v(if_in)",
        "let if_q = v(if_qp) - v(if_qn)",
        f"fourier {FIF:g} if_i if_q",
    ]

    # ---- Frozen-LO probes ----
    end = control.index(".endc")
    control[end:end] = op_probes() + ["print rf_amplitude"]
    return "\n".join(header + netlist + control) + "\n"


def switch_on_deck(lib):
    """Static point of the bench with the I and Q switch gates forced."""
    header, netlist, control = bench_parts(lib)

    # The switch gates are AC coupled, so the frozen LO alone leaves them at
    # the replica bias. Sources on the flattened subcircuit nodes put each
    # quad in one phase, as the hand formula assumes.
    forced = [f"vforce{index} {node} 0 {value}"
              for index, (node, value) in enumerate(SWITCH_GATES.items())]
    freeze = [line for line in control if line.startswith("alter")]
    lines = header + netlist + forced + [".control", *freeze, "op", *op_probes(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fourier_row(output, name):
    block = output.split(f"Fourier analysis for {name}:", 1)
    assert len(block) == 2, f"no fourier block for {name}"
    for line in block[1].splitlines()[:8]:
        fields = line.split()
        if len(fields) == 6 and fields[0] == "1":
            return float(fields[2]), float(fields[3])
    raise AssertionError(f"no fundamental row for {name}")


def printed(output, name):
    match = re.search(rf"^{re.escape(name)} = (\S+)", output, re.M)
    assert match, f"{name} not printed"
    return float(match.group(1))


def rf_coupling(output):
    """Differential gate amplitude over the RF amplitude, from fourier."""
    rf_magnitude, _ = fourier_row(output, "rf_diff")
    gate_magnitude, _ = fourier_row(output, "gate_diff")
    return gate_magnitude / rf_magnitude


def hand_db(output):
    gm = printed(output, f"{TRANSCONDUCTOR}[gm]")
    current = printed(output, f"{TRANSCONDUCTOR}[id]") + printed(output, f"{OFF_PARTNER}[id]")
    load = (printed(output, "v(vdd)") - printed(output, "v(if_ip)")) / current
    return 20 * math.log10(2 / math.pi * gm * load), gm, load


@pytest.fixture(scope="module")
def conv_run(tmp_path_factory, sky130_lib):
    folder = tmp_path_factory.mktemp("conv")
    output = run_ngspice(folder, conv_deck(sky130_lib))
    result = post(folder)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    return output, figures


@pytest.fixture(scope="module")
def switch_on_run(tmp_path_factory, sky130_lib):
    text = NETLIST.read_text()
    for node in SWITCH_GATES:
        assert f" {node.split('.')[1]} " in text, f"{node} is not a net of {NETLIST}"
    return run_ngspice(tmp_path_factory.mktemp("switch_on"), switch_on_deck(sky130_lib))


@pytest.mark.spice
def test_dft_gain_matches_fourier(conv_run):
    output, figures = conv_run
    amplitude = printed(output, "rf_amplitude")
    if_magnitude, _ = fourier_row(output, "if_i")
    rf_magnitude, _ = fourier_row(output, "rf_diff")
    fourier_db = 20 * math.log10(if_magnitude / amplitude)
    FIGURES.append(f"conv tt gain_i_db  DFT {figures['gain_i_db']:.3f} dB  "
                   f"fourier {fourier_db:.3f} dB over the source amplitude  "
                   f"{20 * math.log10(if_magnitude / rf_magnitude):.3f} dB over fourier's RF")
    assert figures["gain_i_db"] == pytest.approx(fourier_db, abs=0.3)


@pytest.mark.spice
def test_dft_gain_matches_hand_value(conv_run, switch_on_run):
    output, figures = conv_run
    coupling_db = 20 * math.log10(rf_coupling(output))
    plain_db, gm, load = hand_db(switch_on_run)
    FIGURES.append(f"conv tt hand (2/pi) gm RL  gm {gm * 1e6:.1f} uS  RL {load / 1e3:.2f} kohm  "
                   f"{plain_db:.3f} dB  DFT {figures['gain_i_db']:.3f} dB  "
                   f"(RF coupling to the gates {coupling_db:.3f} dB, not in the hand value)")
    assert figures["gain_i_db"] == pytest.approx(plain_db, abs=4.0)


@pytest.mark.spice
def test_dft_gain_matches_running_hand_value(conv_run, switch_on_run):
    """(2/pi) gm RL with gm from the running load drop, n from the forced op."""
    output, figures = conv_run
    coupling = rf_coupling(output)

    gm = printed(switch_on_run, f"{TRANSCONDUCTOR}[gm]")
    current = printed(switch_on_run, f"{TRANSCONDUCTOR}[id]")
    thermal = 8.617333e-5 * 300.15
    slope = current / (gm * thermal)
    _, _, load = hand_db(switch_on_run)
    drop = printed(output, "v(vdd)") - printed(output, "if_running")
    gm_running = drop / load / (slope * thermal)
    pole = 1 / (2 * math.pi * load * IF_LOAD_F)
    gain = 2 / math.pi * gm_running * load * coupling / math.sqrt(1 + (FIF / pole) ** 2)
    hand = 20 * math.log10(gain)

    FIGURES.append(f"conv tt hand from the running drop  {drop * 1e3:.0f} mV over "
                   f"{load / 1e3:.2f} kohm  n {slope:.2f}  coupling {20 * math.log10(coupling):.2f} dB  "
                   f"pole {pole / 1e6:.1f} MHz  {hand:.3f} dB  DFT {figures['gain_i_db']:.3f} dB")
    assert figures["gain_i_db"] == pytest.approx(hand, abs=3.0)


@pytest.mark.spice
@pytest.mark.xfail(strict=False, reason=(
    "listed miss: the bench's frozen-LO op leaves the AC-coupled switch gates at "
    "the replica bias, so both pairs run partly on; with twenty transconductor "
    "fingers gm is 19.5 uS and the hand value reads -8.6 dB against 6.7 dB from "
    "the DFT"))
def test_hand_value_from_frozen_lo_op(conv_run):
    output, figures = conv_run
    frozen_db, gm, load = hand_db(output)
    FIGURES.append(f"conv tt hand from the frozen-LO op  gm {gm * 1e6:.2f} uS  "
                   f"RL {load / 1e3:.2f} kohm  {frozen_db:.3f} dB")
    assert figures["gain_i_db"] == pytest.approx(frozen_db, abs=4.0)


@pytest.mark.spice
def test_q_leads_i_by_90(conv_run):
    output, figures = conv_run
    _, phase_i = fourier_row(output, "if_i")
    _, phase_q = fourier_row(output, "if_q")
    fourier_phase = coherent.wrap_degrees(phase_q - phase_i)
    FIGURES.append(f"conv tt iq_phase_deg  DFT {figures['iq_phase_deg']:.2f}  "
                   f"fourier {fourier_phase:.2f}")
    assert figures["iq_phase_deg"] == pytest.approx(90.0, abs=15.0)
    assert fourier_phase == pytest.approx(90.0, abs=15.0)


@pytest.mark.spice
def test_predicted_gain_matches_schematic_conv(conv_run):
    _, figures = conv_run
    predicted = bench_post.read_prediction(ROOT / "views" / "sky130" / "qmixer_prediction.csv",
                                           "tt")["gain_db"]
    FIGURES.append(f"conv tt gain: prediction {predicted:.2f} dB, schematic DFT "
                   f"{figures['gain_db']:.2f} dB")
    assert figures["gain_db"] == pytest.approx(predicted, abs=1.5)


# ----------------------------------------------------------------------
# current_match from the prediction view
# ----------------------------------------------------------------------

PREDICTION_TEXT = ("# qmixer_prediction.csv  test view\n"
                   "corner,core_current_ua,gain_db\n"
                   "tt,20.0,1.0\n"
                   "ss_cold,8.0,-2.0\n")


def prediction_folder(tmp_path, log="core_current_ua = 24.5\n", prediction=PREDICTION_TEXT):
    (tmp_path / "run.log").write_text(log)
    path = tmp_path / "prediction.csv"
    path.write_text(prediction)
    return path


@pytest.mark.parametrize("corner, expected", [("tt", 24.5 / 20.0), ("ss_cold", 24.5 / 8.0)])
def test_current_match_is_measured_over_predicted(tmp_path, corner, expected):
    path = prediction_folder(tmp_path)
    assert bench_post.current_match(tmp_path / "run.log", path, corner) == pytest.approx(expected)


def test_current_match_printed_by_conv_post(tmp_path, standard_wave, monkeypatch, main_in):
    (tmp_path / "run.log").write_text(transconductor_log())
    (tmp_path / "conv_wave.txt").write_text(standard_wave.read_text())
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    code, out, err = main_in(tmp_path, "--prediction", str(TABLE_CASE))
    assert code == 0, err
    assert f"current_match = {44.0 / 40.0:.6g}" in out.splitlines()


@pytest.mark.parametrize("log, prediction, corner, words", [
    ("core_current_ua = 24.5\n", PREDICTION_TEXT, "ff_hot", "0 rows for corner 'ff_hot'"),
    ("", PREDICTION_TEXT, "tt", "0 lines of core_current_ua"),
    ("core_current_ua = 24.5\ncore_current_ua = 25\n", PREDICTION_TEXT, "tt", "2 lines"),
    ("core_current_ua = 24.5\n", PREDICTION_TEXT.replace("20.0", "twenty"), "tt", "not a number"),
    ("core_current_ua = 24.5\n", PREDICTION_TEXT.replace("20.0,1.0", "20.0"), "tt", "cells"),
    ("core_current_ua = 24.5\n", PREDICTION_TEXT.replace("corner,", "row,"), "tt", "header"),
    ("core_current_ua = 24.5\n", PREDICTION_TEXT.replace("20.0", "0"), "tt", "core current of tt"),
])
def test_current_match_refuses_bad_input(tmp_path, log, prediction, corner, words):
    path = prediction_folder(tmp_path, log, prediction)
    with pytest.raises(SizerError, match=words):
        bench_post.current_match(tmp_path / "run.log", path, corner)


def test_current_match_without_corner_fails(tmp_path, standard_wave, monkeypatch, main_in):
    path = prediction_folder(tmp_path)
    (tmp_path / "conv_wave.txt").write_text(standard_wave.read_text())
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    code, _, err = main_in(tmp_path, "--prediction", str(path))
    assert code == 1 and "SIGNOFF_CORNER" in err


def test_current_match_without_prediction_file_fails(tmp_path, standard_wave, monkeypatch, main_in):
    prediction_folder(tmp_path)
    (tmp_path / "conv_wave.txt").write_text(standard_wave.read_text())
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    code, _, err = main_in(tmp_path, "--prediction", str(tmp_path / "absent.csv"))
    assert code == 1 and "absent.csv" in err


# ----------------------------------------------------------------------
# Transconductor currents over the table value
# ----------------------------------------------------------------------

TABLE_CASE = CASES / "prediction_transconductor.csv"
CORE_LINE  = "core_current_ua = 44.0\n"


def transconductor_log(currents=None, extra=""):
    currents = dict.fromkeys(bench_post.TRANSCONDUCTORS, 2.5) if currents is None else currents
    lines = [f"transconductor_ua_{name} = {value}\n" for name, value in currents.items()]
    return CORE_LINE + "".join(lines) + extra


def ratios_of(tmp_path, log, corner="tt", prediction=TABLE_CASE):
    (tmp_path / "run.log").write_text(log)
    return bench_post.transconductor_ratios(tmp_path / "run.log", prediction, corner)


def test_transconductor_ratio_by_hand(tmp_path):
    currents = dict.fromkeys(bench_post.TRANSCONDUCTORS, 2.5)
    currents["q3"] = 3.41
    tt = ratios_of(tmp_path, transconductor_log(currents))
    cold = ratios_of(tmp_path, transconductor_log(currents), corner="ss_cold")

    # 3.41 uA over the table's 2.5 uA at tt and 0.8 uA at ss_cold
    assert tt["transconductor_ratio_q3"] == pytest.approx(1.364, rel=1e-12)
    assert cold["transconductor_ratio_q3"] == pytest.approx(4.2625, rel=1e-12)
    assert tt["transconductor_ratio_i1"] == pytest.approx(1.0, rel=1e-12)
    assert tt["transconductor_ratio_worst"] == tt["transconductor_ratio_q3"]


@pytest.mark.parametrize("low, high, worst", [(1.25, 4.75, 0.5), (1.375, 4.75, 1.9)])
@pytest.mark.parametrize("low_first", [True, False])
def test_worst_ratio_is_farthest_in_log(tmp_path, low, high, worst, low_first):
    """In |ln r|, 0.5 outranks 1.9 and 1.9 outranks 0.55, though 1.9 lies farther from one."""
    currents = dict.fromkeys(bench_post.TRANSCONDUCTORS, 2.5)
    currents["i1"], currents["q4"] = (low, high) if low_first else (high, low)
    ratios = ratios_of(tmp_path, transconductor_log(currents))
    assert ratios["transconductor_ratio_worst"] == pytest.approx(worst, rel=1e-12)


def test_transconductor_ratios_printed_by_conv_post(tmp_path, standard_wave, monkeypatch, main_in):
    currents = dict(zip(bench_post.TRANSCONDUCTORS, (2.5, 2.6, 2.4, 2.5, 2.0, 2.5, 3.0, 2.5)))
    (tmp_path / "run.log").write_text(transconductor_log(currents))
    (tmp_path / "conv_wave.txt").write_text(standard_wave.read_text())
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    code, out, err = main_in(tmp_path, "--prediction", str(TABLE_CASE))
    assert code == 0, err

    printed = dict(line.split(" = ") for line in out.splitlines())
    names = [f"transconductor_ratio_{name}" for name in bench_post.TRANSCONDUCTORS]
    assert list(printed)[-9:] == names + ["transconductor_ratio_worst"]
    assert float(printed["transconductor_ratio_q1"]) == pytest.approx(0.8, rel=1e-5)
    assert float(printed["transconductor_ratio_worst"]) == pytest.approx(0.8, rel=1e-5)


def seven(text):
    return "".join(line + "\n" for line in text.splitlines() if "_q4 " not in line)


SHORT_ROW = TABLE_CASE.read_text().replace(",2.5,", ",")


@pytest.mark.parametrize("log, prediction, words", [
    (seven(transconductor_log()), None, "7 lines of transconductor_ua, not 8"),
    (transconductor_log(extra="transconductor_ua_i1 = 2.5\n"), None, "9 lines"),
    (CORE_LINE, None, "0 lines of transconductor_ua"),
    (seven(transconductor_log()) + "transconductor_ua_i1 = 2.5\n", None, "i1 printed twice"),
    (seven(transconductor_log()) + "transconductor_ua_q5 = 2.5\n", None, "not a transconductor_ua line"),
    (seven(transconductor_log()) + "transconductor_ua_q4 2.5\n", None, "not a transconductor_ua line"),
    (seven(transconductor_log()) + "transconductor_ua_q4 = 2.5 uA\n", None, "not a transconductor_ua line"),
    (seven(transconductor_log()) + "transconductor_ua_q4 = 2.5x\n", None, "'2.5x', not a number"),
    (seven(transconductor_log()) + "transconductor_ua_q4 = nan\n", None, "not a positive current"),
    (seven(transconductor_log()) + "transconductor_ua_q4 = 0\n", None, "not a positive current"),
    (seven(transconductor_log()) + "transconductor_ua_q4 = -2.5\n", None, "not a positive current"),
    (transconductor_log(), PREDICTION_TEXT, "no transconductor_ua column"),
    (transconductor_log(), TABLE_CASE.read_text().replace(",2.5,", ",0,"), "not positive"),
    (transconductor_log(), TABLE_CASE.read_text().replace(",2.5,", ",-2.5,"), "not positive"),
    (transconductor_log(), TABLE_CASE.read_text().replace(",2.5,", ",2.5 uA,"), "not a number"),
    (transconductor_log(), SHORT_ROW, "cells"),
])
def test_transconductor_ratios_refuse_bad_input(tmp_path, standard_wave, monkeypatch, main_in,
                                                log, prediction, words):
    path = TABLE_CASE
    if prediction is not None:
        path = tmp_path / "prediction.csv"
        path.write_text(prediction)
    with pytest.raises(SizerError, match=words):
        ratios_of(tmp_path, log, prediction=path)

    (tmp_path / "conv_wave.txt").write_text(standard_wave.read_text())
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    code, out, err = main_in(tmp_path, "--prediction", str(path))
    assert code == 1 and not out
    assert "bench_post: error" in err and "Traceback" not in err


def test_transconductor_ratios_without_log_fail(tmp_path, standard_wave, monkeypatch, main_in):
    (tmp_path / "conv_wave.txt").write_text(standard_wave.read_text())
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    code, out, err = main_in(tmp_path, "--prediction", str(TABLE_CASE))
    assert code == 1 and not out
    assert "run.log" in err and "cannot read" in err
