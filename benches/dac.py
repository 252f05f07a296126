"""dac bench: Q1's current at each trim code, from the trim sweep, and its step ratios."""
from chain import Run, trim_sweep
from rutmix.dac import even_ratio, step_extremes

# Q1's four emitters meet at e1, and the emitter coil's series resistor carries their
# whole DC current
Q1_CURRENT = {"q1": "@r.xchip.xfront.xemitter.rcoil[i]"}

run = Run()
readings = trim_sweep(run, extra=Q1_CURRENT)
current = readings["q1"]

low, low_code, high, high_code = step_extremes(current)
print(f"steps: least {low:.4f} from code {low_code}, largest {high:.4f} from code {high_code}")
print(f"dac_step_min = {low:.5g}")
print(f"dac_step_max = {high:.5g}")
print(f"dac_step_even = {even_ratio(current):.5g}")
for code in (0, 8, 15):
    print(f"dac_q1_code{code}_ma = {current[code] * 1e3:.4g}")
