# ==============================================================================
# wenrix/prediction.py        sizing prediction against a bench's extracted figure
# ==============================================================================

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

SIZING = "views/tia/sizing.json"

# bench: figure in run.log and in the prediction, error figure printed
BENCHES = {
    "ac":    ("bw_ghz",    "bw_pred_err_pct"),
    "noise": ("in_rms_ua", "in_pred_err_pct"),
}


class PredictionError(Exception):
    pass


class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise PredictionError(message)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def read_figure(log, name):
    # signoff judges such lines in any case and with or without spaces, so the
    # same lines are read here.
    pattern = re.compile(rf"^[ \t]*{re.escape(name)}[ \t]*=(.*)$", re.IGNORECASE | re.MULTILINE)
    try:
        text = log.read_text()
    except OSError as error:
        raise PredictionError(f"cannot read {log} ({error.strerror})") from None

    values = []
    for printed in pattern.findall(text):
        try:
            value = float(printed.strip())
        except ValueError:
            raise PredictionError(f"{name} in {log} is '{printed.strip()}', not a number") from None
        if not positive(value):
            raise PredictionError(f"{name} in {log} is {value}, not a finite positive number")
        values.append(value)

    if not values:
        raise PredictionError(f"{name} is not printed in {log}")
    if len(set(values)) > 1:
        raise PredictionError(f"{name} is printed with different values in {log}: {sorted(set(values))}")
    return values[0]


def number(environ, name):
    text = environ.get(name, "").strip()
    if not text:
        raise PredictionError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise PredictionError(f"{name} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise PredictionError(f"{name} is '{text}', not a finite number")
    return value


def iref_scale(environ):
    """IREF of the run over the law; rows at the law set no iref_k."""
    if not environ.get("SIGNOFF_IREF_K", "").strip():
        return 1.0
    scale = number(environ, "SIGNOFF_IREF_K")
    if scale <= 0:
        raise PredictionError(f"SIGNOFF_IREF_K is {scale:g}, not a positive scale")
    return scale


def run_point(environ):
    corner = environ.get("SIGNOFF_CORNER", "").strip()
    if not corner:
        raise PredictionError("SIGNOFF_CORNER is not set")
    temp = number(environ, "SIGNOFF_TEMP")
    gain = number(environ, "SIGNOFF_GAIN")
    if gain != int(gain):
        raise PredictionError(f"SIGNOFF_GAIN is {gain}, not a gain code")
    return corner, temp, int(gain)


def load_predictions(path):
    try:
        sizing = json.loads(Path(path).read_text())
    except OSError as error:
        raise PredictionError(f"cannot read {path} ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise PredictionError(f"{path} is not valid JSON ({error})") from None

    predictions = sizing.get("predictions") if isinstance(sizing, dict) else None
    if not isinstance(predictions, list):
        raise PredictionError(f"{path} holds no list 'predictions'")
    for index, entry in enumerate(predictions):
        if not isinstance(entry, dict):
            raise PredictionError(f"{path}: predictions[{index}] is not an object")
        if not isinstance(entry.get("corner"), str):
            raise PredictionError(f"{path}: predictions[{index}] has no corner name")
        for key in ("temp", "gain"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise PredictionError(f"{path}: predictions[{index}] has no numeric {key}")
    return predictions


def find_prediction(predictions, corner, temp, gain, figure, source):
    point = f"corner {corner}, {temp:g} C, gain {gain}"
    matches = [entry for entry in predictions
               if entry["corner"] == corner and entry["temp"] == temp and entry["gain"] == gain]
    if len(matches) != 1:
        raise PredictionError(f"{source} holds {len(matches)} predictions for {point}, not one")

    value = matches[0].get(figure)
    if value is None:
        raise PredictionError(f"{source} predicts no {figure} for {point}")
    if not positive(value):
        raise PredictionError(f"{source} predicts {figure} {value!r} for {point}, not a positive number")
    return value


# ------------------------------------------------------------------------------
# Error figure
# ------------------------------------------------------------------------------

def error_pct(predicted, extracted):
    return abs(predicted - extracted) / extracted * 100


def compare(bench, environ, sizing):
    figure, printed = BENCHES[bench]
    folder = environ.get("SIGNOFF_DIR", "").strip()
    if not folder:
        raise PredictionError("SIGNOFF_DIR is not set")
    corner, temp, gain = run_point(environ)

    extracted = read_figure(Path(folder) / "run.log", figure)
    predicted = find_prediction(load_predictions(sizing), corner, temp, gain, figure, sizing)
    return printed, error_pct(predicted, extracted)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    arguments = Arguments(prog="python3 -m wenrix.prediction",
                          description="Error of the sizing's prediction against a bench's figure, in %.")
    arguments.add_argument("bench", choices=sorted(BENCHES))
    arguments.add_argument("--sizing", default=SIZING)

    # Error lines go to post.log, where signoff reads figures too, so they never
    # hold "name = value".
    # The sizing predicts IREF at its law only. A run of an IREF-range row gets
    # a note and no figure, and exits 0, because a failed post voids the run
    # and with it the row's own figures.
    try:
        args = arguments.parse_args(sys.argv[1:] if argv is None else argv)
        scale = iref_scale(environ)
        if scale != 1:
            print(f"note: no prediction at IREF {scale:g} times the law")
            return 0
        name, value = compare(args.bench, environ, args.sizing)
    except PredictionError as error:
        print(f"error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
