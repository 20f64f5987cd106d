import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vigil import trim
from vigil.trim import TableError, TrimError

CASES = Path(__file__).parent / "cases"
FALLING = CASES / "steps_log.csv"
REPOSITORY = Path(__file__).resolve().parents[1]


@pytest.fixture
def falling():
    return trim.read_table(FALLING)


@pytest.fixture
def rising(falling):
    # Same step sizes with the direction turned over, code 7 at 2.000 V again
    return 4.0 - falling


def write_table(folder, rows, header="code,trip_v"):
    path = folder / "steps.csv"
    path.write_text("# test table\n" + header + "\n" + "\n".join(rows) + "\n")
    return path


def rows_of(trips):
    return [f"{code},{trip:.5f}" for code, trip in enumerate(trips)]


# table reading

def test_table_is_read_by_code(falling):
    assert falling.shape == (32,)
    assert falling[0] == pytest.approx(2.08625)
    assert falling[7] == pytest.approx(2.00000)
    assert falling[31] == pytest.approx(1.90847)


def test_rows_in_any_order_are_placed_by_code(tmp_path, falling):
    rows = rows_of(falling)
    path = write_table(tmp_path, rows[::-1])
    assert np.array_equal(trim.read_table(path), falling)


@pytest.mark.parametrize("change", ["drop last", "extra code", "duplicate", "code 32"])
def test_table_without_exactly_codes_0_to_31_is_refused(tmp_path, falling, change):
    rows = rows_of(falling)
    if change == "drop last":
        rows = rows[:-1]
    elif change == "extra code":
        rows.append("32,1.90800")
    elif change == "duplicate":
        rows[5] = rows[4]
    else:
        rows[31] = "32,1.90847"
    with pytest.raises(TableError):
        trim.read_table(write_table(tmp_path, rows))


def test_non_monotonic_table_is_refused(tmp_path, falling):
    bumped = falling.copy()
    bumped[20] = bumped[18]
    with pytest.raises(TableError, match="monotonic"):
        trim.read_table(write_table(tmp_path, rows_of(bumped)))
    with pytest.raises(TableError, match="monotonic"):
        trim.choose(2.0, bumped)


def test_flat_step_is_refused(falling):
    flat = falling.copy()
    flat[12] = flat[11]
    with pytest.raises(TableError):
        trim.check_table(flat)


@pytest.mark.parametrize("header,row", [
    ("code,trip", "0,2.08625"),
    ("code,trip_v", "0,2.0862O"),
    ("code,trip_v", "0,2.08625,1"),
    ("code,trip_v", "zero,2.08625"),
])
def test_malformed_table_is_refused(tmp_path, falling, header, row):
    rows = rows_of(falling)
    rows[0] = row
    with pytest.raises(TableError):
        trim.read_table(write_table(tmp_path, rows, header))


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(TableError, match="does not exist"):
        trim.choose(2.0, tmp_path / "none.csv")


# nominal code, steps and reach

def test_nominal_code_is_nearest_the_middle_in_volts(falling, rising):
    # middle is 1.99736 V, code 7 sits 2.64 mV away and code 8 4.40 mV
    assert trim.nominal(falling) == 7
    assert trim.nominal(rising) == 7


def test_nominal_code_follows_the_table():
    linear = 2.1 - 0.005 * np.arange(32)
    assert trim.nominal(linear) in (15, 16)
    # steps growing with code push the middle to a high code
    growing = 2.0 + 0.0002 * np.arange(32) ** 2
    assert trim.nominal(growing) == 22


def test_steps_are_31_sizes_largest_first(falling, rising):
    sizes = trim.steps(falling)
    assert sizes.shape == (31,)
    assert sizes[0] == pytest.approx(0.02000, abs=2e-5)
    assert sizes[-1] == pytest.approx(0.00225, abs=2e-5)
    assert np.all(sizes > 0)
    assert np.allclose(trim.steps(rising), sizes)


def test_reach_on_each_side(falling, rising):
    down, up = trim.reach(falling)
    assert down == pytest.approx(0.09153, abs=1e-5)
    assert up == pytest.approx(0.08625, abs=1e-5)
    assert trim.reach(rising) == pytest.approx((0.08625, 0.09153), abs=1e-5)


# code choice

@pytest.mark.parametrize("measured,code", [
    (2.000, 7),
    (2.030, 12),
    (1.987, 5),
    (1.950, 2),
    ("1.987", 5),
    (" 2.030\n", 12),
    (np.float64(2.030), 12),
])
def test_known_codes_on_falling_table(falling, measured, code):
    assert trim.choose(measured, falling) == code


def test_table_given_as_path(falling):
    assert trim.choose(2.030, FALLING) == 12
    assert trim.choose(2.030, str(FALLING)) == 12


@pytest.mark.parametrize("measured,code", [(2.000, 7), (2.030, 4), (1.950, 17)])
def test_known_codes_on_rising_table(rising, measured, code):
    assert trim.choose(measured, rising) == code


def test_target_can_be_moved(falling):
    assert trim.choose(2.000, falling, target=1.950) == 17
    assert trim.choose(2.000, falling, target=2.050) == 2


@pytest.mark.parametrize("measured,code", [(1.905, 0), (2.092, 31)])
def test_target_within_half_an_end_step_is_served(falling, measured, code):
    assert trim.choose(measured, falling) == code


@pytest.mark.parametrize("measured", [1.903, 2.094, 1.0, 3.0])
def test_target_beyond_half_an_end_step_is_refused(falling, measured):
    # top end: code 0 reaches 1.903 + 0.08625, 10.75 mV short with a 20 mV end step
    # bottom end: code 31 reaches 2.094 - 0.09153, 2.47 mV over with a 2.25 mV end step
    with pytest.raises(TrimError, match="out of trim range"):
        trim.choose(measured, falling)


@pytest.mark.parametrize("measured,code", [(1.908, 31), (2.095, 0)])
def test_ends_on_rising_table_are_served(rising, measured, code):
    assert trim.choose(measured, rising) == code


@pytest.mark.parametrize("measured", [1.906, 2.097])
def test_ends_on_rising_table_are_refused(rising, measured):
    with pytest.raises(TrimError, match="out of trim range"):
        trim.choose(measured, rising)


@pytest.mark.parametrize("measured", [None, "", "   ", float("nan"), np.nan])
def test_missing_measurement_is_refused(falling, measured):
    with pytest.raises(TrimError):
        trim.choose(measured, falling)


@pytest.mark.parametrize("measured", [
    "2.0O", "1,98", "nan", "NaN", "inf", "-inf", "infinity", "1_9", "2.0 V", "abc", "0x2",
    float("inf"), True, [2.0], b"\xff",
])
def test_garbled_measurement_is_refused(falling, measured):
    with pytest.raises(TrimError):
        trim.choose(measured, falling)


@pytest.mark.parametrize("measured", [0.0, 0.99, 3.01, -2.0, "3.3", 1e3])
def test_implausible_measurement_is_refused(falling, measured):
    with pytest.raises(TrimError, match="plausible"):
        trim.choose(measured, falling)


def test_errors_are_value_errors():
    assert issubclass(TrimError, ValueError)
    assert issubclass(TableError, TrimError)


def test_predicted_trip_moves_with_the_table(falling):
    predicted = trim.predict(2.030, falling)
    assert predicted[7] == pytest.approx(2.030)
    assert predicted[12] == pytest.approx(2.030 + 1.96992 - 2.0)
    assert math.isclose(predicted[12], 2.0, abs_tol=2e-4)


# command line

def test_command_prints_the_code(capsys):
    assert trim.main(["2.030", "--table", str(FALLING)]) == 0
    out, err = capsys.readouterr()
    assert out.strip() == "12"
    assert err == ""


@pytest.mark.parametrize("measured", ["2.0O", "", "nan", "0.5", "1.80"])
def test_command_refuses_with_exit_code_2(capsys, measured):
    assert trim.main([measured, "--table", str(FALLING)]) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert "refused" in err


def test_command_fails_on_a_missing_table(capsys, tmp_path):
    assert trim.main(["2.0", "--table", str(tmp_path / "none.csv")]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "does not exist" in err


def test_module_runs_from_the_shell():
    good = subprocess.run([sys.executable, "-m", "vigil.trim", "1.987", "--table", str(FALLING)],
                          cwd=REPOSITORY, capture_output=True, text=True)
    assert (good.returncode, good.stdout.strip()) == (0, "5")
    bad = subprocess.run([sys.executable, "-m", "vigil.trim", "1,98", "--table", str(FALLING)],
                         cwd=REPOSITORY, capture_output=True, text=True)
    assert bad.returncode == 2
    assert bad.stdout == "" and "not a number" in bad.stderr
