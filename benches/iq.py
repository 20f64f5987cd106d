"""Supply current after a 1 V/ms power-up, nominal trim code."""

from die import Die
from vigil import measure

die = Die()
vdd = die.vdd
wave = die.run("powerup", f"pwl(0 0 {vdd * 1e-3:.6g} {vdd})", "tran 10u 0.03 0 100u")
print(f"ivbat = {-measure.average(wave['time'], wave['ivbat'], 25e-3, 30e-3) * 1e9:.4f}")
die.report_time()
