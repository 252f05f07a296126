"""trim_sweep bench: the trim sweep alone, kept in the run folder with the temperature that the law needs."""
from chain import Run, trim_sweep
from rutmix.trim import READINGS, trim

run = Run()
readings = trim_sweep(run)

# case file with its temperature
rows = [f"# temp_c = {run.temp:g}", "code " + " ".join(READINGS)]
rows += [f"{code} " + " ".join(f"{readings[name][code]:.9g}" for name in READINGS) for code in range(16)]
(run.dir / "trim_case.txt").write_text("\n".join(rows) + "\n")

picked = trim(readings)
print(f"trim_code = {picked.code}")
print(f"trim_clipped = {int(picked.clipped)}")
