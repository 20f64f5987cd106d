"""Production trim: one rising trip voltage at 27 C in, one trim code out."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

CODES = 32
TARGET = 2.000
PLAUSIBLE = (1.0, 3.0)
STEP_TABLE = Path(__file__).with_name("steps.csv")

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class TrimError(ValueError):
    pass


class TableError(TrimError):
    pass


def read_table(path=STEP_TABLE):
    """Trip voltage of every code, indexed by code, from a step table CSV."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"step table {path} does not exist")
    lines = [(number, line.strip()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, line) for number, line in lines if line and not line.startswith("#")]
    if not lines or lines[0][1].replace(" ", "") != "code,trip_v":
        raise TableError(f"step table {path} must start with the header 'code,trip_v'")

    trips = {}
    for number, line in lines[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 2 or not re.fullmatch(r"\d+", fields[0]) or not NUMBER.fullmatch(fields[1]):
            raise TableError(f"step table {path}, line {number}: cannot read '{line}'")
        code = int(fields[0])
        if code in trips:
            raise TableError(f"step table {path}: code {code} appears twice")
        trips[code] = float(fields[1])
    missing = sorted(set(range(CODES)) - set(trips))
    extra = sorted(set(trips) - set(range(CODES)))
    if missing or extra:
        raise TableError(f"step table {path} must hold exactly codes 0 to {CODES - 1} "
                         f"(missing {missing}, unexpected {extra})")
    return check_table([trips[code] for code in range(CODES)])


def check_table(table):
    """Validate a table given as a path or as 32 trip voltages; return the voltages."""
    if isinstance(table, (str, Path)):
        return read_table(table)
    try:
        trips = np.asarray(table, dtype=float)
    except (TypeError, ValueError) as error:
        raise TableError(f"step table is not a list of voltages: {error}") from None
    if trips.shape != (CODES,):
        raise TableError(f"step table must hold {CODES} trip voltages, not shape {trips.shape}")
    if not np.all(np.isfinite(trips)):
        raise TableError("step table holds a non-finite trip voltage")
    differences = np.diff(trips)
    if not (np.all(differences > 0) or np.all(differences < 0)):
        raise TableError("step table is not strictly monotonic in code")
    return trips


def nominal(table):
    """The code whose trip lies nearest the middle (in volts) of the table's range."""
    trips = check_table(table)
    middle = (trips[0] + trips[-1]) / 2
    return int(np.argmin(np.abs(trips - middle)))


def steps(table):
    """Size in volts of the 31 steps, from code k to k + 1."""
    return np.abs(np.diff(check_table(table)))


def reach(table):
    """How far (down, up) in volts the trip can be moved from the nominal code."""
    trips = check_table(table)
    middle = trips[nominal(trips)]
    return float(middle - trips.min()), float(trips.max() - middle)


def parse_measurement(measured_v):
    """The tester's trip voltage as a float, or TrimError for anything unusable."""
    if measured_v is None:
        raise TrimError("no trip measurement was given")
    if isinstance(measured_v, (bool, np.bool_)):
        raise TrimError(f"trip measurement {measured_v!r} is not a number")

    if isinstance(measured_v, (str, bytes)):
        text = measured_v.decode(errors="replace") if isinstance(measured_v, bytes) else measured_v
        text = text.strip()
        if not text:
            raise TrimError("trip measurement is empty")
        # float() would also take 'nan', 'inf' and '1_9', none of which a tester should send
        if not NUMBER.fullmatch(text):
            raise TrimError(f"trip measurement '{text}' is not a number")
        value = float(text)
    else:
        try:
            value = float(measured_v)
        except (TypeError, ValueError):
            raise TrimError(f"trip measurement {measured_v!r} is not a number") from None
        if math.isnan(value):
            raise TrimError("trip measurement is missing (NaN)")
        if math.isinf(value):
            raise TrimError(f"trip measurement {value} is not a finite number")

    low, high = PLAUSIBLE
    if not low <= value <= high:
        raise TrimError(f"trip measurement {value:.4g} V is outside the plausible "
                        f"{low:.1f} to {high:.1f} V")
    return value


def predict(measured_v, table):
    """Predicted trip voltage at every code, given the trip measured at the nominal code."""
    trips = check_table(table)
    return parse_measurement(measured_v) + trips - trips[nominal(trips)]


def choose(measured_v, table, target=TARGET):
    """The trim code that puts the predicted trip nearest the target."""
    trips = check_table(table)
    measured = parse_measurement(measured_v)
    predicted = measured + trips - trips[nominal(trips)]
    order = np.argsort(predicted)
    lowest, highest = order[0], order[-1]

    # A target beyond the ends is still served within half the end step
    low_step = abs(predicted[order[1]] - predicted[lowest])
    high_step = abs(predicted[highest] - predicted[order[-2]])
    if target < predicted[lowest] - low_step / 2:
        raise TrimError(f"trip {measured:.4f} V is out of trim range: the lowest "
                        f"reachable trip is {predicted[lowest]:.4f} V (code {lowest}), "
                        f"above the target {target:.3f} V by more than half a step")
    if target > predicted[highest] + high_step / 2:
        raise TrimError(f"trip {measured:.4f} V is out of trim range: the highest "
                        f"reachable trip is {predicted[highest]:.4f} V (code {highest}), "
                        f"below the target {target:.3f} V by more than half a step")

    return int(np.argmin(np.abs(predicted - target)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vigil.trim",
                                     description="Trim code from a measured rising trip voltage.")
    parser.add_argument("measured", help="rising trip voltage at the nominal code, in V")
    parser.add_argument("--table", default=str(STEP_TABLE), help="step table CSV")
    parser.add_argument("--target", type=float, default=TARGET, help="target trip, in V")
    arguments = parser.parse_args(argv)

    try:
        code = choose(arguments.measured, arguments.table, arguments.target)
    except TableError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    except TrimError as error:
        print(f"trim refused: {error}", file=sys.stderr)
        return 2
    print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
