"""Writes the iq_sweep staircase case of the figure tests: run/iq_sweep/tt_temp_27_vdd_3.6/staircase.

A made-up two-level staircase in the iq_sweep bench's timing: VBAT ramps to 2.0 V in 1 ms, holds
5 ms, steps to 3.0 V in 1 us and holds 5 ms. The supply current is 40 nA on the ramp and 60 nA
on the step, and on each level it settles from 2.575 nA above to 3.0 nA and 5.0 nA with a 0.1 ms
time constant. RST follows VBAT on the ramp and then sits at VSS, and FILT sits at 0.7 V. The
save line lists the vectors in another order than the wrdata line on purpose.

Run it from anywhere: python3 tests/cases/figures/staircase.py
"""

import math
from pathlib import Path

FOLDER = Path(__file__).resolve().parent / "run" / "iq_sweep" / "tt_temp_27_vdd_3.6" / "staircase"
RAMP, HOLD, EDGE = 1e-3, 5e-3, 1e-6
LEVELS = [(2.0, 3e-9), (3.0, 5e-9)]
RAMP_CURRENT, EDGE_CURRENT, KICK, TAU = 40e-9, 60e-9, 2.575e-9, 1e-4

DECK = """\
* VIGIL die (figure test case written by tests/cases/figures/staircase.py)
rsource supply vbat 1
vbat supply 0 pwl({pwl})
.control
save v(xdut.filt) i(vbat) v(vbat) v(rst)
tran 10u {stop:.7g} 0 100u
wrdata wave.txt v(vbat) v(rst) i(vbat) v(xdut.filt)
.endc
.end
"""


def rows():
    """(time, VBAT, RST, supply current) of every sample."""
    for k in range(5):
        time = k * RAMP / 4
        yield time, 2.0 * time / RAMP, 2.0 * time / RAMP, RAMP_CURRENT
    start = RAMP
    for index, (level, settled) in enumerate(LEVELS):
        if index:
            previous = LEVELS[index - 1][0]
            yield start + EDGE / 2, (previous + level) / 2, 0.0, EDGE_CURRENT
            start += EDGE
            yield start, level, 0.0, 0.75 * EDGE_CURRENT
        for k in range(1, 51):
            time = start + k * HOLD / 50
            yield time, level, 0.0, settled + KICK * math.exp(-(k * HOLD / 50 - TAU) / TAU)
        start += HOLD


def main():
    corners = [(0.0, 0.0), (RAMP, LEVELS[0][0])]
    time = RAMP
    for index, (level, _) in enumerate(LEVELS):
        if index:
            time += EDGE
            corners.append((time, level))
        time += HOLD
        corners.append((time, level))
    pwl = " ".join(f"{t:.7g} {v:.6g}" for t, v in corners)
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "deck.sp").write_text(DECK.format(pwl=pwl, stop=corners[-1][0]))
    lines = []
    for time, vbat, rst, current in rows():
        # wrdata writes each vector after its own time column; the source's current is negative
        values = [time, vbat, time, rst, time, -current, time, 0.7]
        lines.append("".join(f" {value: .10e}" for value in values) + " ")
    (FOLDER / "wave.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
