"""First-order gain of the degenerated stages from the kit's corner factors."""
import cmath
import math
import re
from dataclasses import dataclass, field

from rutmix.netlist import parse_subckts

CORNERS = ("wcs", "typ", "bcs")
THERMAL_VOLTAGE_300K = 0.025852
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9, "meg": 1e6}


def _library_section(text, name):
    match = re.search(rf"^\.lib\s+{name}\s*$(.*?)^\.endl\s+{name}\s*$", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"section {name} not found")
    return match.group(1)


def _parameter(text, name):
    match = re.search(rf"^\s*\.param\s+{name}\s*=\s*({NUMBER})\s*$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise ValueError(f"parameter {name} not found or not a plain number")
    return float(match.group(1))


def re_factors(hbt_library):
    """vbic_re of each HBT corner, from the kit's cornerHBT.lib."""
    return {corner: _parameter(_library_section(hbt_library, f"hbt_{corner}"), "vbic_re") for corner in CORNERS}


def rppd_factors(res_library):
    """rppd sheet resistance of each corner over the typical one, from the kit's cornerRES.lib."""
    sheets = {corner: _parameter(_library_section(res_library, f"res_{corner}"), "rsh_rppd") for corner in CORNERS}
    if sheets["typ"] <= 0:
        raise ValueError("typical rppd sheet resistance must be positive")
    return {corner: sheet / sheets["typ"] for corner, sheet in sheets.items()}


def npn_re(hbt_model, nx):
    """Typical emitter resistance of an npn13G2 of nx emitters, from the kit's model expression."""
    body = re.search(r"^\.subckt\s+npn13G2\s.*?^\.ends\s+npn13G2\s*$", hbt_model,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise ValueError("npn13G2 not found in the HBT model")
    match = re.search(rf"\bre\s*=\s*'({NUMBER})\*\(4/Nx\)\*\*({NUMBER})\*vbic_re'", body.group(0))
    if not match:
        raise ValueError("npn13G2 re is not of the form 'A*(4/Nx)**P*vbic_re'")
    if nx <= 0:
        raise ValueError(f"Nx must be positive, got {nx}")
    return float(match.group(1)) * (4 / nx) ** float(match.group(2))


def spice_number(word):
    """A SPICE value with its scale suffix, such as 170p or 4.4e-6."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?[a-z]*", word.strip().lower())
    if not match:
        raise ValueError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def instance(text, cell, name):
    """Model and parameters of one instance line of a cell."""
    subckts = parse_subckts(text)
    if cell.lower() not in subckts:
        raise ValueError(f"cell {cell} not found")
    for words in subckts[cell.lower()][1]:
        if words[0] == name.lower():
            plain = [w for w in words if "=" not in w]
            parameters = dict(w.split("=", 1) for w in words if "=" in w)
            return plain[-1], parameters
    raise ValueError(f"instance {name} not found in {cell}")


@dataclass(frozen=True)
class Stage:
    """A degenerated stage, its parts at the typical corner.

    Loads are in parallel and emitter parts in series. Parts marked rppd scale
    with the rppd factor, and so does 1/gm, because every bias current is a
    Delta-Vbe over rppd.
    """
    name: str
    re: float
    inverse_gm: float
    load_rppd: tuple = ()
    load_fixed: tuple = ()
    emitter_rppd: tuple = ()
    emitter_fixed: complex = 0
    follower: bool = False
    notes: tuple = field(default=(), compare=False)

    def gain(self, re_factor=1.0, rppd_factor=1.0):
        for value in (re_factor, rppd_factor):
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"corner factor must be positive, got {value}")
        loads = [r * rppd_factor for r in self.load_rppd] + list(self.load_fixed)
        if not loads or any(r <= 0 for r in loads):
            raise ValueError(f"{self.name}: a stage needs positive loads")
        load = 1 / sum(1 / r for r in loads)
        emitter = (sum(self.emitter_rppd) * rppd_factor + self.emitter_fixed
                   + self.re * re_factor + self.inverse_gm * rppd_factor)
        if self.follower:
            emitter += load
        if abs(emitter) == 0:
            raise ValueError(f"{self.name}: emitter impedance is zero")
        return load / abs(emitter)

    def shift_db(self, re_factor, rppd_factor):
        """Gain change from the typical corner, in dB."""
        return 20 * math.log10(self.gain(re_factor, rppd_factor) / self.gain())


def build_stage(entry, read, rppd_ohm):
    """A Stage from one [[stage]] entry.

    read(path) gives a netlist's text, and read("$HBT_MODEL") the kit's HBT
    model. rppd_ohm(reference) gives the typical value of an rppd part.
    """
    try:
        name = entry["name"]
        current = float(entry["current_ma"]) * 1e-3
        frequency = float(entry.get("frequency", 0))
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"stage entry {entry!r}: {error}") from None
    if current <= 0:
        raise ValueError(f"{name}: current must be positive")

    def part(reference):
        path, cell, label = reference.split(":")
        return instance(read(path), cell, label)

    model, parameters = part(entry["device"])
    if model != "npn13g2":
        raise ValueError(f"{name}: device is {model}, not npn13g2")

    # separate units in parallel, each like the named one, share the stage's current
    units = entry.get("units", 1)
    if not isinstance(units, int) or isinstance(units, bool) or units < 1:
        raise ValueError(f"{name}: units must be a whole number of at least 1, got {units!r}")
    re_typical = npn_re(read("$HBT_MODEL"), spice_number(parameters.get("nx", "1"))) / units

    load_rppd, load_fixed = [], [float(r) for r in entry.get("load_ohm", [])]
    for reference in entry.get("load", []):
        model, parameters = part(reference)
        if model == "rppd":
            load_rppd.append(float(rppd_ohm(reference)))
        elif model == "coil":
            # a tank coil at its own resonance loads as Q times its reactance
            omega = 2 * math.pi * spice_number(parameters["f"])
            load_fixed.append(spice_number(parameters.get("q", "10")) * omega * spice_number(parameters["l"]))
        else:
            raise ValueError(f"{name}: load {reference} is a {model}")

    emitter_rppd, emitter_fixed = [], 0j
    for reference in entry.get("emitter", []):
        model, parameters = part(reference)
        if model == "rppd":
            emitter_rppd.append(float(rppd_ohm(reference)))
        elif model == "coil":
            if frequency <= 0:
                raise ValueError(f"{name}: an emitter coil needs the stage's frequency")
            reactance = 2 * math.pi * frequency * spice_number(parameters["l"])
            emitter_fixed += reactance * complex(1 / spice_number(parameters.get("q", "10")), 1)
        else:
            raise ValueError(f"{name}: emitter part {reference} is a {model}")

    return Stage(name=name, re=re_typical, inverse_gm=THERMAL_VOLTAGE_300K / current,
                 load_rppd=tuple(load_rppd), load_fixed=tuple(load_fixed),
                 emitter_rppd=tuple(emitter_rppd), emitter_fixed=emitter_fixed,
                 follower=bool(entry.get("follower", False)))
