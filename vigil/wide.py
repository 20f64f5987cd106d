"""Wide mismatch draw of the threshold bench: every die's trim, trips and hysteresis from a run folder."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vigil import spread

CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPERATURES = (0, 70)
BENCH = "threshold"


class WideError(ValueError):
    pass


def sample_ids(count, seed):
    """Sample numbers of a draw as signoff gives them: seed times 10000, plus 1 to count."""
    if count < 1:
        raise WideError(f"a draw needs at least one sample, not {count}")
    return [abs(seed) % 100_000 * 10_000 + sample + 1 for sample in range(count)]


@dataclass
class Run:
    """One run of the bench: one die at one temperature."""

    code: int = None
    untrimmed: float = math.nan
    rising: float = math.nan
    hysteresis: float = math.nan
    beyond: bool = False
    problem: str = ""


@dataclass
class Die:
    corner: str
    sample: int
    runs: dict = field(default_factory=dict)

    @property
    def problems(self):
        found = [f"{temp:g} C: {run.problem}" for temp, run in self.runs.items() if run.problem]
        codes = sorted({run.code for run in self.runs.values() if run.code is not None})
        if len(codes) > 1:
            found.append(f"refused: its runs trimmed to different codes ({', '.join(map(str, codes))})")
        return found

    @property
    def beyond(self):
        return any(run.beyond for run in self.runs.values())

    @property
    def code(self):
        codes = {run.code for run in self.runs.values() if run.code is not None}
        return codes.pop() if len(codes) == 1 else None

    @property
    def untrimmed(self):
        values = [run.untrimmed for run in self.runs.values() if math.isfinite(run.untrimmed)]
        return values[0] if values else math.nan


def read_run(folder, sample):
    """The figures of one run folder, or the reason why it has none."""
    log = folder / "command.log"
    if not log.is_file():
        return Run(problem="missing: no command.log")
    text = log.read_text(errors="replace")
    run = Run()

    # Every run of a sample must carry its own seed, or the dies are not the ones asked for
    header = folder / "header.spice"
    seed = re.search(r"(?m)^\.option seed=(\d+)", header.read_text()) if header.is_file() else None
    if not seed or int(seed[1]) != sample:
        run.problem = f"refused: the header's seed is {seed[1] if seed else 'missing'}, not {sample}"
        return run

    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)
              if re.fullmatch(r"[+-]?\d+(\.\d*)?([eE][+-]?\d+)?", value)}
    if "trim_code" in values:
        run.code = int(values["trim_code"])
    run.untrimmed = values.get("trim_measured_v", math.nan)

    beyond = re.search(r"trip (\S+) V is out of trim range", text)
    if beyond:
        run.beyond, run.untrimmed = True, float(beyond[1])
        return run
    error = re.search(r"(?m)^error: (.*)$", text)
    if error:
        run.problem = f"refused: {error[1]}"
        return run
    if "vrise" not in values:
        lines = text.strip().splitlines()
        run.problem = f"failed: no vrise in command.log, whose last line is '{lines[-1] if lines else ''}'"
        return run
    run.rising = values["vrise"]
    if "hyst" in values:
        run.hysteresis = values["hyst"] / 1000
    else:
        run.problem = "refused: no falling trip, so no hysteresis"
    return run


def collect(folder, corners=CORNERS, count=30, seed=7, temperatures=TEMPERATURES):
    """Every die that the draw asked for, at every corner and temperature, with what its runs gave."""
    root = Path(folder) / "spec" / BENCH
    if not root.is_dir():
        raise WideError(f"{root} does not exist: no run of the {BENCH} bench in {folder}")
    found = {}
    for path in root.iterdir():
        match = re.fullmatch(r"(.+)_temp_([-\d.]+)_sample_(\d+)", path.name)
        if path.is_dir() and match:
            found[match[1], float(match[2]), int(match[3])] = path

    dies = []
    for corner in corners:
        for sample in sample_ids(count, seed):
            die = Die(corner, sample)
            for temp in temperatures:
                path = found.get((corner, float(temp), sample))
                die.runs[temp] = read_run(path, sample) if path else Run(problem="missing: no run folder")
            dies.append(die)
    return dies


def verdict(dies, temperatures=TEMPERATURES):
    """The shared judgement of every die. A die beyond the reach, or refused before its trim, counts
    as not served."""
    codes = np.array([-1 if die.beyond or die.code is None else die.code for die in dies])
    rising = [[die.runs[temp].rising for temp in temperatures] for die in dies]
    hysteresis = [[die.runs[temp].hysteresis for temp in temperatures] for die in dies]
    return spread.judge(codes, rising, hysteresis, temperatures)


def report(dies, temperatures=TEMPERATURES):
    judged = verdict(dies, temperatures)
    heading = (["corner", "die", "code", "untrimmed"] + [f"vrise {temp:g} C" for temp in temperatures]
               + [f"hyst {temp:g} C" for temp in temperatures] + ["verdict"])
    rows = []
    for number, die in enumerate(dies):
        if die.problems:
            state = "; ".join(die.problems)
        elif die.beyond:
            state = "beyond the trim's reach"
        elif judged.good[number]:
            state = "inside"
        else:
            outside = [name for name, mask in (("threshold", judged.threshold), ("hysteresis", judged.hysteresis))
                       if not mask[number]]
            state = "outside the " + " and ".join(outside) + " window" + "s" * (len(outside) > 1)
        rows.append([die.corner, str(die.sample), "-" if die.code is None else str(die.code),
                     _number(die.untrimmed, 5)]
                    + [_number(die.runs[temp].rising, 5) for temp in temperatures]
                    + [_number(1000 * die.runs[temp].hysteresis, 1) for temp in temperatures] + [state])
    widths = [max(len(row[column]) for row in [heading] + rows) for column in range(len(heading) - 1)]
    lines = ["  ".join(text.rjust(width) for text, width in zip(row[:-1], widths)) + "  " + row[-1]
             for row in [heading] + rows]

    lines.append("")
    for corner in dict.fromkeys(die.corner for die in dies):
        chosen = np.array([die.corner == corner for die in dies])
        lines.append(_counts(corner, [die for die in dies if die.corner == corner], judged, chosen))
    lines.append(_counts("all", dies, judged, np.ones(len(dies), dtype=bool)))
    return "\n".join(lines)


def _counts(name, dies, judged, chosen):
    refused = sum(bool(die.problems) for die in dies)
    beyond = sum(die.beyond and not die.problems for die in dies)
    return (f"{name}: {len(dies)} dies, {refused} refused or missing, {beyond} beyond the trim's reach, "
            f"{np.count_nonzero(judged.threshold & chosen)} inside {spread.THRESHOLD[0]:.2f} to "
            f"{spread.THRESHOLD[1]:.2f} V, {np.count_nonzero(judged.hysteresis & chosen)} inside "
            f"{1000 * spread.HYSTERESIS[0]:.0f} to {1000 * spread.HYSTERESIS[1]:.0f} mV, "
            f"{np.count_nonzero(judged.good & chosen)} inside both")


def _number(value, digits):
    return f"{value:.{digits}f}" if math.isfinite(value) else "-"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vigil.wide")
    parser.add_argument("folder", help="output folder of signoff sim for the threshold bench")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--corners", default=",".join(CORNERS))
    arguments = parser.parse_args(argv)

    try:
        dies = collect(arguments.folder, arguments.corners.split(","), arguments.samples, arguments.seed)
    except WideError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(dies))
    # A refused or missing die leaves the draw incomplete, whatever the others gave
    return 1 if any(die.problems for die in dies) else 0


if __name__ == "__main__":
    sys.exit(main())
