import argparse
import math
import os
import re
import sys
from pathlib import Path

from naklock.wave import MeasureError

PAIRS = ("rr", "rf", "fr", "ff")
SIDES = ("early", "late")
LATCH_LINE = re.compile(r"^latch_([a-z]+)_([a-z]+)_(\S+) = (\S*)[ \t]*$", re.M)
# Largest miss of the fit as a share of its rise over the distances. A point further off means the
# balance point or the settling time is set by step noise rather than by the latch.
LINEARITY = 0.15
FLAG_LINE = re.compile(r"^(balance_found|unsettled) = (\S*)[ \t]*$", re.M)


class FitError(MeasureError):
    """Settling times that are well formed but do not give a time constant."""


# DECK OUTPUT

def read_settles(text):
    """{(pair, side, femtoseconds): latch node settling time in ps} from the det_flop deck's output."""
    settles = {}
    for pair, side, distance, value in LATCH_LINE.findall(text):
        if pair not in PAIRS or side not in SIDES:
            raise MeasureError(f"latch line for an unknown pair or side: {pair} {side}")
        if not distance.isdigit() or int(distance) <= 0:
            raise MeasureError(f"latch_{pair}_{side}: distance {distance!r} is not a whole number of fs")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"latch_{pair}_{side}_{distance}: {value!r} is not a number") from None
        if not math.isfinite(number):
            raise MeasureError(f"latch_{pair}_{side}_{distance}: {value!r} is not finite")
        key = (pair, side, int(distance))
        if key in settles:
            raise MeasureError(f"latch_{pair}_{side}_{distance} is printed twice")
        settles[key] = number
    if not settles:
        raise MeasureError("no latch lines")
    return settles


def check_flags(text):
    """The deck's search must have found every balance point, and every q must have settled."""
    flags = {}
    for name, value in FLAG_LINE.findall(text):
        try:
            flags[name] = float(value)
        except ValueError:
            raise MeasureError(f"{name}: {value!r} is not a number") from None
    if flags.get("balance_found") != 1:
        raise MeasureError(f"balance_found is {flags.get('balance_found')}, not 1")
    if flags.get("unsettled") != 0:
        raise MeasureError(f"unsettled is {flags.get('unsettled')}, not 0")


# FIT

def time_constant(settles_by_distance):
    """Slope in ps of settling time against ln(1 / distance), by least squares.

    settles_by_distance maps the distance from the balance point (any unit) to the settling time in
    ps.
    """
    if len(settles_by_distance) < 3:
        raise MeasureError(f"{len(settles_by_distance)} distances, at least three are needed")
    for distance, settle in settles_by_distance.items():
        if not distance > 0:
            raise MeasureError(f"distance {distance!r} is not positive")
        if not settle > 0:
            raise FitError(f"settling time {settle!r} ps at distance {distance} is not positive")
    x = [-math.log(distance) for distance in settles_by_distance]
    y = list(settles_by_distance.values())
    x_mean = sum(x) / len(x)
    y_mean = sum(y) / len(y)
    spread = sum((value - x_mean) ** 2 for value in x)
    slope = sum((a - x_mean) * (b - y_mean) for a, b in zip(x, y)) / spread
    if not slope > 0:
        raise FitError(f"settling time falls as the distance shrinks (slope {slope:.4g} ps)")
    rise = slope * (max(x) - min(x))
    misfit = max(abs(b - y_mean - slope * (a - x_mean)) for a, b in zip(x, y))
    if misfit > LINEARITY * rise:
        raise FitError(f"settling misses the logarithmic fit by {misfit:.4g} ps over a {rise:.4g} ps rise")
    return slope


def pair_constants(settles):
    """{pair: time constant in ps}, the slower of the two sides of the balance point."""
    constants = {}
    for pair in PAIRS:
        sides = []
        for side in SIDES:
            points = {distance: value for (name, where, distance), value in settles.items()
                      if name == pair and where == side}
            if not points:
                raise MeasureError(f"no latch lines for pair {pair}, {side} side")
            try:
                sides.append(time_constant(points))
            except FitError as error:
                raise FitError(f"pair {pair}, {side} side: {error}") from None
        constants[pair] = max(sides)
    return constants


def worst(constants):
    """(pair, time constant) of the slowest pair."""
    if not constants:
        raise MeasureError("no time constants")
    pair = max(constants, key=lambda name: constants[name])
    return pair, constants[pair]


def main(argv=None):
    parser = argparse.ArgumentParser(description="DET flop regeneration time constant from the det_flop deck")
    parser.add_argument("--dir", help="run folder holding run.log (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give --dir or set SIGNOFF_DIR")
    try:
        path = Path(folder) / "run.log"
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        text = path.read_text(errors="replace")
        check_flags(text)
        settles = read_settles(text)
    except MeasureError as error:
        print(f"regeneration: {error}", file=sys.stderr)
        return 1

    # A fit that fails leaves tau_ps unprinted, so its row is not measured while the deck's own
    # figures still count.
    try:
        constants = pair_constants(settles)
    except FitError as error:
        print(f"regeneration: {error}", file=sys.stderr)
        print("tau_fit_ok = 0")
        return 0
    except MeasureError as error:
        print(f"regeneration: {error}", file=sys.stderr)
        return 1
    pair, slowest = worst(constants)
    for name in PAIRS:
        print(f"tau_{name}_ps = {constants[name]:.3f}")
    print(f"tau_ps = {slowest:.3f}")
    print("tau_fit_ok = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
