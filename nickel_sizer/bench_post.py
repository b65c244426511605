# ----------------------------------------------------------------------
# bench_post.py  Figures of the coherent benches from their waveforms
# ----------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy

from . import coherent
from .errors import SizerError

CONV_COLUMNS = ("if_ip", "if_in", "if_qp", "if_qn", "rf_p", "rf_n")
STARTUP_COLUMNS = ("supply", "nr")
RF_FLOOR_V = 1e-6
SETTLE_BAND = 0.05
FINAL_TAIL_S = 0.5e-6
NEVER_SETTLED_US = 1000.0
TRANSCONDUCTORS = ("i1", "i2", "i3", "i4", "q1", "q2", "q3", "q4")


def conv_figures(path, frf, flo, fif, window):
    time, wave = coherent.read_wrdata(path, CONV_COLUMNS)
    coherent.check_window(window, {"RF": frf, "LO": flo, "IF": fif})
    coherent.check_cover(time, window)

    rf = coherent.tone(time, wave["rf_p"] - wave["rf_n"], frf, window)
    if_i = coherent.tone(time, wave["if_ip"] - wave["if_in"], fif, window)
    if_q = coherent.tone(time, wave["if_qp"] - wave["if_qn"], fif, window)
    if abs(rf) < RF_FLOOR_V:
        raise SizerError(f"{path}: no RF tone at {frf / 1e6:.2f} MHz")

    gain_i = coherent.db(abs(if_i) / abs(rf))
    gain_q = coherent.db(abs(if_q) / abs(rf))
    phase = coherent.wrap_degrees(math.degrees(math.atan2(if_q.imag, if_q.real)
                                               - math.atan2(if_i.imag, if_i.real)))
    return {
        "gain_db": coherent.worse(gain_i, gain_q),
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "iq_imbalance_db": gain_i - gain_q,
        "iq_phase_deg": phase,
    }


CORE_LINE = re.compile(r"^core_current_ua = (\S+)\s*$", re.MULTILINE)
TRANSCONDUCTOR_LINE = re.compile(r"transconductor_ua_([iq][1-4]) = (\S+)")


def read_prediction(path, corner):
    """The prediction view's row of one corner, as numbers by column."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SizerError(f"{path}: cannot read the prediction: {error.strerror}") from None
    rows = [line for line in lines if line.strip() and not line.startswith("#")]
    if not rows:
        raise SizerError(f"{path}: no header row")
    header = rows[0].split(",")
    if header[0] != "corner" or "core_current_ua" not in header:
        raise SizerError(f"{path}: the header must start with corner and hold core_current_ua")
    found = [row.split(",") for row in rows[1:] if row.split(",")[0] == corner]
    if len(found) != 1:
        raise SizerError(f"{path}: {len(found)} rows for corner '{corner}', not one")
    if len(found[0]) != len(header):
        raise SizerError(f"{path}: the row of {corner} has {len(found[0])} cells, not {len(header)}")
    out = {}
    for name, cell in zip(header[1:], found[0][1:]):
        try:
            out[name] = float(cell)
        except ValueError:
            raise SizerError(f"{path}: {name} of {corner} is '{cell}', not a number") from None
    return out


def prediction_value(prediction_path, corner, column):
    """One positive value of the prediction view."""
    row = read_prediction(prediction_path, corner)
    if column not in row:
        raise SizerError(f"{prediction_path}: no {column} column")
    if not row[column] > 0:
        raise SizerError(f"{prediction_path}: {column} of {corner} is {row[column]:g}, not positive")
    return row[column]


def read_log(log_path):
    try:
        return Path(log_path).read_text()
    except OSError as error:
        raise SizerError(f"{log_path}: cannot read the deck's output: {error.strerror}") from None


def current_match(log_path, prediction_path, corner):
    """Core current that the deck printed, over the prediction of its corner."""
    text = read_log(log_path)
    values = CORE_LINE.findall(text)
    if len(values) != 1:
        raise SizerError(f"{log_path}: {len(values)} lines of core_current_ua, not one")
    try:
        measured = float(values[0])
    except ValueError:
        raise SizerError(f"{log_path}: core_current_ua is '{values[0]}', not a number") from None
    predicted = read_prediction(prediction_path, corner)["core_current_ua"]
    if not predicted > 0 or not math.isfinite(measured):
        raise SizerError(f"{prediction_path}: core current of {corner} is {predicted:g} uA")
    return measured / predicted


def transconductor_ratios(log_path, prediction_path, corner):
    """Each copy's mean current over the table value, and the worst of them.

    The worst is the ratio farthest from one in |ln r|, so 0.5 and 2 rank alike."""
    lines = [line.strip() for line in read_log(log_path).splitlines()
             if line.startswith("transconductor_ua")]
    if len(lines) != len(TRANSCONDUCTORS):
        raise SizerError(f"{log_path}: {len(lines)} lines of transconductor_ua, "
                         f"not {len(TRANSCONDUCTORS)}")

    measured = {}
    for line in lines:
        match = TRANSCONDUCTOR_LINE.fullmatch(line)
        if not match:
            raise SizerError(f"{log_path}: '{line}' is not a transconductor_ua line of i1 to q4")
        name, cell = match.groups()
        if name in measured:
            raise SizerError(f"{log_path}: transconductor_ua_{name} printed twice")
        try:
            current = float(cell)
        except ValueError:
            raise SizerError(f"{log_path}: transconductor_ua_{name} is '{cell}', not a number") from None
        if not (math.isfinite(current) and current > 0):
            raise SizerError(f"{log_path}: transconductor_ua_{name} is {cell}, not a positive current")
        measured[name] = current

    table = prediction_value(prediction_path, corner, "transconductor_ua")
    ratios = {f"transconductor_ratio_{name}": measured[name] / table for name in TRANSCONDUCTORS}
    ratios["transconductor_ratio_worst"] = max(ratios.values(), key=lambda ratio: abs(math.log(ratio)))
    return ratios


def final_value(time, values, tail=FINAL_TAIL_S):
    """Mean over the last tail of the run."""
    return float(values[time >= time[-1] - tail].mean())


def settle_time(time, values, target, band=SETTLE_BAND):
    """Time after which the values stay within band of target, or None."""
    outside = numpy.abs(values - target) > band * abs(target)
    if outside[-1]:
        return None
    if not outside.any():
        return float(time[0])
    last = int(numpy.nonzero(outside)[0][-1])
    return float(time[last + 1])


def read_startup(path):
    time, wave = coherent.read_wrdata(path, STARTUP_COLUMNS)
    if time[-1] < 2 * 10e-6:
        raise SizerError(f"{path}: run ends at {time[-1] * 1e6:.2f} us, before 20 us")
    return time, wave


def startup_band_figures(path, reference_mv):
    """Settling of v(nr) into the band around the predicted reference voltage."""
    time, wave = read_startup(path)
    target = reference_mv * 1e-3
    settled = settle_time(time, wave["nr"], target)
    final = final_value(time, wave["nr"])
    bias_ratio = final / target

    # A mismatch sample can end outside the band around the nominal prediction
    # while it settles quickly, so its settling to its own final value is given too.
    own = settle_time(time, wave["nr"], final)
    if settled is None:
        print(f"bench_post: v(nr) ends outside the {SETTLE_BAND:.0%} band around the predicted "
              f"{reference_mv:g} mV (bias_ratio {bias_ratio:.3g}), so it never settled",
              file=sys.stderr)
    return {
        "settle_us": NEVER_SETTLED_US if settled is None else settled * 1e6,
        "settle_own_us": NEVER_SETTLED_US if own is None else own * 1e6,
        "final_current_ua": final_value(time, -wave["supply"]) * 1e6,
        "bias_ratio": bias_ratio,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench_post")
    parser.add_argument("bench", choices=["conv", "startup"])
    parser.add_argument("--frf", type=float, default=1575.95e6)
    parser.add_argument("--flo", type=float, default=1571.65e6)
    parser.add_argument("--fif", type=float, default=4.3e6)
    parser.add_argument("--window", type=float, default=2 / 4.3e6)
    parser.add_argument("--wave")
    parser.add_argument("--prediction",
                        help="prediction view; conv then prints current_match and the "
                             "transconductor ratios, startup settles v(nr) to reference_mv")
    parser.add_argument("--log", default="run.log", help="the deck's output, in SIGNOFF_DIR")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        corner = os.environ.get("SIGNOFF_CORNER")
        if args.prediction and not corner:
            raise SizerError("SIGNOFF_CORNER is not set, so the prediction's row is unknown")

        if args.bench == "conv":
            figures = conv_figures(folder / (args.wave or "conv_wave.txt"),
                                   args.frf, args.flo, args.fif, args.window)
            if args.prediction:
                figures["current_match"] = current_match(folder / args.log, args.prediction, corner)
                figures.update(transconductor_ratios(folder / args.log, args.prediction, corner))
        elif args.prediction:
            figures = startup_band_figures(folder / (args.wave or "startup_wave.txt"),
                                           prediction_value(args.prediction, corner, "reference_mv"))
        else:
            raise SizerError("startup needs --prediction, the view that holds each corner's "
                             "reference voltage")
    except SizerError as error:
        print(f"bench_post: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
