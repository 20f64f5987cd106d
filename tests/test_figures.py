import importlib.util
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vigil import trim

REPOSITORY = Path(__file__).resolve().parents[1]
SCRIPT = REPOSITORY / "doc" / "figures.py"
RUN = Path(__file__).parent / "cases" / "figures" / "run"
STAIRCASE = RUN / "iq_sweep" / "tt_temp_27_vdd_3.6"
PLOTS = ["trip_temperature.png", "supply_current.png", "rst_ramps.png", "trim_steps.png"]

specification = importlib.util.spec_from_file_location("figures", SCRIPT)
figures = importlib.util.module_from_spec(specification)
specification.loader.exec_module(figures)
FigureError = figures.FigureError


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# drift logs

def test_drift_log_gives_code_and_thresholds():
    code, rising = figures.read_drift(RUN / "drift" / "tt")
    assert code == 8
    assert rising == pytest.approx([2.01742, 1.99521, 1.98218], abs=1e-6)


@pytest.mark.parametrize("old, new", [
    ("vrise_70c = 1.98218\n", ""),
    ("2.01742", "2.0l742"),
    ("2.01742", "nan"),
    ("trim_code = 8", "trim_code = 8.5"),
    ("trim_code = 8", "trim_code = 32"),
    ("vrise_0c", "vrise_27c"),
])
def test_broken_drift_log_is_refused(run, old, new):
    log = run / "drift" / "tt" / "command.log"
    edit(log, old, new)
    with pytest.raises(FigureError, match="command.log"):
        figures.read_drift(log.parent)


def test_missing_drift_log_is_refused(run):
    (run / "drift" / "tt" / "command.log").unlink()
    with pytest.raises(FigureError, match="command.log does not exist"):
        figures.read_drift(run / "drift" / "tt")


# waveforms

def test_columns_follow_the_wrdata_line():
    # The fixture's save line lists the vectors in another order on purpose
    wave = figures.read_wave(STAIRCASE / "staircase", ["v(vbat)", "i(vbat)"])
    assert list(wave) == ["time", "v(vbat)", "v(rst)", "i(vbat)", "v(xdut.filt)"]
    assert np.all(wave["v(xdut.filt)"] == 0.7)
    assert wave["i(vbat)"][0] == pytest.approx(-40e-9)
    assert wave["v(vbat)"][-1] == pytest.approx(3.0)


def test_staircase_gives_the_settled_current_of_each_level():
    levels, currents = figures.read_staircase(STAIRCASE)
    assert levels == pytest.approx([2.0, 3.0], abs=1e-6)
    assert currents == pytest.approx([3.0, 5.0], rel=1e-3)


def test_current_spike_on_the_last_sample_of_a_level_is_averaged_out(run):
    # A sample 2 ns into the next edge, VBAT 0.6 mV up (inside the flatness tolerance), 1.3 uA
    wave = run / "iq_sweep" / "tt_temp_27_vdd_3.6" / "staircase" / "wave.txt"
    lines = wave.read_text().splitlines()
    end = next(index for index, line in enumerate(lines) if float(line.split()[0]) == pytest.approx(6e-3))
    time = 6e-3 + 2e-9
    lines.insert(end + 1, "".join(f" {value: .10e}" for value in [time, 2.0006, time, 0.0, time, -1.3e-6, time, 0.7]))
    wave.write_text("\n".join(lines) + "\n")

    read = figures.read_wave(wave.parent, ["v(vbat)", "i(vbat)"])
    parts = figures.flat_parts(read["time"], read["v(vbat)"])
    assert read["i(vbat)"][parts[0][1]] == pytest.approx(-1.3e-6)
    levels, currents = figures.read_staircase(wave.parent.parent)
    assert levels == pytest.approx([2.0, 3.0], abs=1e-6)
    assert currents == pytest.approx([3.0, 5.0], rel=1e-3)


def test_flat_parts_skip_ramps_and_edges():
    time = np.array([0, 1, 2, 3, 4, 5, 5.01, 6, 7, 8, 9, 10, 10.5, 11])
    vbat = np.array([0, 1, 2, 2, 2, 2, 2.5, 3, 3, 3, 3, 3, 1.5, 0])
    current = np.arange(time.size, dtype=float)
    levels, currents = figures.settled_levels(time, vbat, current, window=1)
    assert levels == pytest.approx([2, 3])
    assert currents == pytest.approx([4.5, 10.5])


def test_level_shorter_than_the_average_is_refused():
    time = np.array([0, 1, 2, 3, 4, 5, 5.01, 6, 7, 8, 9, 10, 10.5, 11])
    vbat = np.array([0, 1, 2, 2, 2, 2, 2.5, 3, 3, 3, 3, 3, 1.5, 0])
    with pytest.raises(FigureError, match="holds 2 V for 3 s, shorter than the 3.5 s"):
        figures.settled_levels(time, vbat, np.ones(time.size), window=3.5)


def test_ramp_without_levels_is_refused():
    time = np.linspace(0, 1e-3, 50)
    with pytest.raises(FigureError, match="flat"):
        figures.settled_levels(time, time * 3e3, np.ones(time.size))


@pytest.mark.parametrize("defect", [
    "not written", "not saved", "no wave", "no deck", "column", "garbled", "sign", "one level",
])
def test_broken_staircase_is_refused(run, defect):
    bench = run / "iq_sweep" / "tt_temp_27_vdd_3.6" / "staircase"
    deck, wave = bench / "deck.sp", bench / "wave.txt"
    lines = wave.read_text().splitlines()
    if defect == "not written":
        edit(deck, "wrdata wave.txt v(vbat) v(rst) i(vbat) v(xdut.filt)", "wrdata wave.txt v(vbat) v(rst) v(xdut.filt)")
        lines = [" ".join(line.split()[:4] + line.split()[6:]) for line in lines]
        wave.write_text("\n".join(lines) + "\n")
    elif defect == "not saved":
        edit(deck, "save v(xdut.filt) i(vbat)", "save v(xdut.filt)")
    elif defect == "no wave":
        wave.unlink()
    elif defect == "no deck":
        deck.unlink()
    elif defect == "column":
        lines[10] = " ".join(lines[10].split()[:-1])
        wave.write_text("\n".join(lines) + "\n")
    elif defect == "garbled":
        lines[10] = lines[10].replace("e-09", "e-O9", 1)
        wave.write_text("\n".join(lines) + "\n")
    elif defect == "sign":
        lines = [" ".join(word.lstrip("-") for word in line.split()) for line in lines]
        wave.write_text("\n".join(lines) + "\n")
    else:
        # up to the first level's last sample and the step's middle
        wave.write_text("\n".join(lines[:56]) + "\n")
    with pytest.raises(FigureError, match=str(bench)):
        figures.read_staircase(bench.parent)


def test_slow_ramp_stops_at_the_first_maximum():
    vbat, rst = figures.read_ramp(RUN / "dynamics" / "tt" / "ramp_ms", rising_only=True)
    assert vbat.size == 12
    assert vbat[-1] == pytest.approx(3.3)
    assert np.all(np.diff(vbat) > 0)
    whole, _ = figures.read_ramp(RUN / "dynamics" / "tt" / "ramp_ms")
    assert whole.size == 21


def test_ramp_without_rst_is_refused(run):
    bench = run / "dynamics" / "tt" / "ramp_us"
    edit(bench / "deck.sp", "v(rst)", "v(rstb)")
    with pytest.raises(FigureError, match="v\\(rst\\) not written"):
        figures.read_ramp(bench)


# step table and limits

def test_step_table_marks_the_library_nominal_code():
    trips, nominal, steps = figures.read_steps()
    assert nominal == trim.nominal(trim.read_table())
    assert steps.size == 31
    assert steps == pytest.approx(np.abs(np.diff(trips)))


def test_broken_step_table_is_refused(tmp_path):
    path = tmp_path / "steps.csv"
    # code 1 above code 0, so the trips no longer fall with the code
    lines = [("1,2.2" if line.startswith("1,") else line) for line in trim.STEP_TABLE.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError, match="steps.csv"):
        figures.read_steps(path)


def test_rising_threshold_limits_come_from_the_table(tmp_path):
    low, high = figures.read_limits()
    assert low < 2.0 < high
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "vth_rise"\nmin = 1.94\n')
    with pytest.raises(FigureError, match="limits.toml"):
        figures.read_limits(path)


# whole script

def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_script_draws_every_plot(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--run", str(RUN), "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == len(PLOTS)
    for line, name in zip(lines, PLOTS):
        assert name in line and " from " in line
        assert png_size(tmp_path / name) == (640, 400)
        assert (tmp_path / name).stat().st_size < 100_000


def test_script_stops_without_drawing_on_a_missing_file(run, tmp_path):
    missing = run / "dynamics" / "tt" / "ramp_ms" / "wave.txt"
    missing.unlink()
    out = tmp_path / "plots"
    done = subprocess.run([sys.executable, str(SCRIPT), "--run", str(run), "--out", str(out)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stderr.strip().count("\n") == 0
    assert str(missing) in done.stderr
    assert not out.exists() or not any(out.iterdir())
