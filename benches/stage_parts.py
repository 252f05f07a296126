"""Typical values of the rppd parts that the gain estimate's stages name, each as a lone kit resistor."""
import sys
import tomllib

from chain import ROOT, Run
from rutmix.gain_estimate import instance

SENSE_V = 0.1


def rppd_parts(stages):
    parts = {}
    for entry in stages:
        for reference in entry.get("load", []) + entry.get("emitter", []):
            path, cell, label = reference.split(":")
            model, parameters = instance((ROOT / path).read_text(), cell, label)
            if model != "rppd":
                continue
            name = label.lower()
            if name in parts and parts[name] != parameters:
                raise SystemExit(f"two rppd parts are named {label}")
            parts[name] = parameters
    if not parts:
        raise SystemExit("no rppd part in the stages")
    return parts


def main():
    stages = tomllib.loads((ROOT / sys.argv[1]).read_text())["stage"]
    parts = rppd_parts(stages)
    run = Run()
    # signoff wants the netlist read, though only lone resistors are simulated
    lines = [f".include {run.header}", f".include {run.netlist}"]
    for name, parameters in parts.items():
        size = " ".join(f"{key}={parameters[key]}" for key in ("w", "l", "b") if key in parameters)
        lines += [f"V{name} {name} 0 {SENSE_V}", f"X{name} {name} 0 0 rppd {size} m=1"]
    lines += [".control", "op", "echo > parts.txt"]
    lines += [f"echo {name} $&i(V{name}) >> parts.txt" for name in parts]
    lines += [".endc"]
    run.simulate("parts", lines)
    for row in (run.dir / "parts.txt").read_text().split("\n")[1:]:
        if row.strip():
            name, current = row.split()
            print(f"{name}_ohm = {SENSE_V / -float(current):.5g}")


if __name__ == "__main__":
    main()
