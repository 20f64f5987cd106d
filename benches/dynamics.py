"""Assertion delay, tracking on fast and slow ramps, and peak current, after the production trim.

The tracking window ends at this die's own static rising threshold, never at RST's edge, so a
die that releases early fails.
"""

from die import Die
from vigil import measure

die = Die()
code = die.trimmed_code()
vdd = die.vdd
rising, falling = die.thresholds("static", code=code)
print(f"vrise_static = {rising:.5f}")
if falling is None:
    raise SystemExit("RST did not assert on the 1 V/s falling ramp, so the falling threshold is unknown")
print(f"vfall_static = {falling:.5f}")

# 1 V/us power-up
ramp = vdd * 1e-6
wave = die.run("ramp_us", f"pwl(0 0 {ramp:.6g} {vdd} {ramp + 50e-6:.6g} {vdd})",
               f"tran 2n {ramp + 50e-6:.6g} 0 5n", code=code)
print(f"track_us = {measure.tracking_error(wave['time'], wave['vbat'], wave['rst'], rising):.3f}")

# 1 V/ms up through the window and back down to 1.0 V
up = vdd * 1e-3
down = up + 2e-3 + (vdd - 1.0) * 1e-3
stop = down + 2e-3
wave = die.run("ramp_ms", f"pwl(0 0 {up:.6g} {vdd} {up + 2e-3:.6g} {vdd} {down:.6g} 1.0 {stop:.6g} 1.0)",
               f"tran 1u {stop:.6g} 0 2u", code=code)
print(f"track_ms = {measure.tracking_error(wave['time'], wave['vbat'], wave['rst'], rising):.3f}")
ipeak = measure.peak_current(wave["time"], wave["ivbat"], 0, stop)
print(f"ipeak = {ipeak * 1e6:.5f}")

# 1 us step from 100 mV above to 100 mV below the falling threshold, RST released. VBAT rises at
# 1 V/ms to a start level, holds 2 ms, comes down to 100 mV above the threshold and holds there before
# the step, since the row names no settling time or history. The start levels are the corner's own
# supply and 3.3 and 3.6 V, and the descents run at 1 V/ms, 10 V/ms, 0.1 V/us and 1 V/us, the rates
# of the row's ramps and of a load step: a longer or faster descent leaves DET, TB, TA and the pinch
# gate further from their settled levels at the step. The 1 V/ms descents hold 10 us, 100 us or 3 ms,
# the faster ones 10 us or 100 us. t_assert is the slowest of all.
high, low = falling + 0.1, falling - 0.1
DESCENTS = ((1e3, "", ((10e-6, "10us"), (100e-6, "100us"), (3e-3, "3ms"))),
            (1e4, "_at_10vms", ((10e-6, "10us"), (100e-6, "100us"))),
            (1e5, "_at_100vms", ((10e-6, "10us"), (100e-6, "100us"))),
            (1e6, "_at_1000vms", ((10e-6, "10us"), (100e-6, "100us"))))
delays = []
for start in sorted({vdd, 3.3, 3.6}):
    rise = start * 1e-3
    for rate, suffix, holds in DESCENTS:
        settle = rise + 2e-3 + (start - high) / rate
        for hold, label in holds:
            name = f"{label}_from_{start * 10:.0f}{suffix}"
            step = settle + hold
            stop = step + 300e-6
            stimulus = (f"pwl(0 0 {rise:.6g} {start} {rise + 2e-3:.6g} {start} {settle:.7g} {high:.6g} "
                        f"{step:.7g} {high:.6g} {step + 1e-6:.7g} {low:.6g} {stop:.7g} {low:.6g})")
            wave = die.run(f"step_{name}", stimulus, f"tran 1u {stop:.6g} 0 2u", code=code)
            try:
                delay = measure.assert_delay(wave["time"], wave["vbat"], wave["rst"], step)
            except measure.MeasureError:
                # Printed as the window's length, a lower bound, so that the row fails with a figure.
                delay = stop - step
                print(f"note: RST did not assert within {delay * 1e6:.0f} us of the step after a {label} hold "
                      f"from {start} V at {rate / 1e3:g} V/ms; t_assert is a lower bound")
            print(f"t_assert_{name} = {delay * 1e6:.3f}")
            delays.append(delay)
print(f"t_assert = {max(delays) * 1e6:.3f}")
die.report_time()
