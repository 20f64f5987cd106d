import shutil
from pathlib import Path

import numpy as np
import pytest

from vigil import wide

# Two dies per corner on seed 7: tt has one die inside and one at 2.0641 V at 70 C; ss_cold has
# one die without its 70 C run and one whose two runs trimmed to different codes; ff_hot has one
# die beyond the reach and one refused at 0 C with 262 mV of hysteresis at 70 C.
CASE = Path(__file__).parent / "cases" / "wide"


def by_name(dies):
    return {(die.corner, die.sample): die for die in dies}


def test_sample_ids_follow_the_seed():
    assert wide.sample_ids(3, 7) == [70001, 70002, 70003]
    assert wide.sample_ids(2, 0) == [1, 2]
    with pytest.raises(wide.WideError):
        wide.sample_ids(0, 7)


def test_every_die_is_read():
    dies = by_name(wide.collect(CASE, count=2, seed=7))
    assert len(dies) == 6
    inside = dies["tt", 70001]
    assert inside.code == 9 and inside.untrimmed == 1.99879
    assert inside.runs[0].rising == 2.02089 and inside.runs[70].rising == 1.98487
    assert inside.runs[70].hysteresis == pytest.approx(0.1778)
    assert not inside.problems and not inside.beyond

    beyond = dies["ff_hot", 70001]
    assert beyond.beyond and beyond.untrimmed == 1.8571 and not beyond.problems
    assert dies["ff_hot", 70002].problems == ["0 C: refused: non-physical waveform in measure: v(xdut.top) reaches -100 V"]
    assert dies["ss_cold", 70001].problems == ["70 C: missing: no run folder"]
    assert "different codes (22, 23)" in dies["ss_cold", 70002].problems[0]


def test_counts_inside_the_windows():
    dies = wide.collect(CASE, count=2, seed=7)
    judged = wide.verdict(dies)
    assert list(np.flatnonzero(judged.served)) == [0, 1, 2, 5]
    assert list(np.flatnonzero(judged.threshold)) == [0]
    assert list(np.flatnonzero(judged.hysteresis)) == [0, 1]
    assert list(np.flatnonzero(judged.good)) == [0]
    text = wide.report(dies)
    assert "tt: 2 dies, 0 refused or missing, 0 beyond the trim's reach, 1 inside 1.94 to 2.06 V, " \
           "2 inside 100 to 250 mV, 1 inside both" in text
    assert "all: 6 dies, 3 refused or missing, 1 beyond the trim's reach, 1 inside" in text
    assert "outside the threshold window" in text


def test_refused_and_missing_dies_are_listed_and_fail(capsys):
    assert wide.main([str(CASE), "--samples", "2"]) == 1
    lines = capsys.readouterr().out.splitlines()
    for sample in (70001, 70002):
        for corner in ("tt", "ss_cold", "ff_hot"):
            assert sum(line.split()[:2] == [corner, str(sample)] for line in lines) == 1
    assert any("70 C: missing: no run folder" in line for line in lines)


def test_die_not_run_is_listed(capsys):
    assert wide.main([str(CASE), "--samples", "3", "--corners", "tt"]) == 1
    out = capsys.readouterr().out
    assert "70003" in out and "0 C: missing: no run folder; 70 C: missing: no run folder" in out


def test_complete_draw_passes(capsys):
    assert wide.main([str(CASE), "--samples", "2", "--corners", "tt"]) == 0
    assert "tt: 2 dies, 0 refused or missing" in capsys.readouterr().out


def test_garbled_log_is_a_failed_run(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    log = tmp_path / "run" / "spec" / "threshold" / "tt_temp_70.0_sample_70001" / "command.log"
    log.write_text(log.read_text().replace("vrise = 1.98487", "vrise = 1.9x8487"))
    die = by_name(wide.collect(tmp_path / "run", ["tt"], 2, 7))["tt", 70001]
    assert die.problems and die.problems[0].startswith("70 C: failed")


def test_wrong_seed_in_header_is_refused(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    header = tmp_path / "run" / "spec" / "threshold" / "tt_temp_0.0_sample_70002" / "header.spice"
    header.write_text(header.read_text().replace("seed=70002", "seed=70001"))
    die = by_name(wide.collect(tmp_path / "run", ["tt"], 2, 7))["tt", 70002]
    assert die.problems == ["0 C: refused: the header's seed is 70001, not 70002"]


def test_missing_run_folder_fails(tmp_path, capsys):
    assert wide.main([str(tmp_path / "nothing")]) == 1
    assert "does not exist" in capsys.readouterr().err
