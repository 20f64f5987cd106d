"""Power-ups that stop below the rising threshold and hold there, after the production trim: a
weak battery that settles at 1.8 to 2.0 V. RST must stay within 10 % of VBAT from 0.9 V to the
end of each hold, whatever the slew of the power-up."""

from die import Die, pwl
from vigil import measure

HOLD = 20e-3

die = Die()
code = die.trimmed_code()
rising, _ = die.thresholds("static", code=code)
print(f"vrise_static = {rising:.5f}")

levels = {"1800mv": 1.8, "1950mv": 1.95, "below": rising - 0.03}
worst = 0.0
for rate, slew in ((1e6, "1v_us"), (1e3, "1v_ms")):
    for name, level in levels.items():
        top = level / rate
        wave = die.run(f"{slew}_{name}", pwl([(0, 0), (top, level), (top + HOLD, level)]),
                       f"tran 1u {top + HOLD:.7g} 0 5u", code=code)
        error = measure.held_error(wave["time"], wave["vbat"], wave["rst"])
        if error > 10:
            print(f"note: RST left VBAT by {error:.1f} % on the {slew.replace('_', '/')} power-up to {level:.3f} V")
        print(f"plateau_{slew}_{name} = {error:.3f}")
        worst = max(worst, error)
print(f"plateau = {worst:.3f}")
die.report_time()
