"""match bench: the s11 bench's trim and AC around the extracted LNA of signoff/lna.toml."""
from chain import Run
from s11 import main

# The configuration lists the drawn LNA alone, so the rest of the chip comes from its schematics
OTHER_CELLS = ["mixer_core", "if_buffer", "bias", "trim_comparator"]

if __name__ == "__main__":
    main(Run(schematics=OTHER_CELLS))
