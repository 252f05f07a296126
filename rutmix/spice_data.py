import re
import math
from pathlib import Path

import numpy as np


def read_wrdata(path, names, complex_names=()):
    """Read the vectors of an ngspice `wrdata` file.

    We accept ngspice's default layout only, with neither `wr_vecnames` nor
    `wr_singlescale` set. Each row holds, for every vector in the order of the
    `wrdata` command, its scale value followed by its value. A real vector thus
    takes two columns (x, y) and a complex one three (x, real, imaginary), as
    ngspice 45 writes AC and S-parameter vectors. A row of N vectors of which C
    are complex has 2N + C columns, for example

        time v(in) time v(out)                      real transient vectors
        freq re(s11) im(s11) freq mag(v(out))       a complex and a real vector

    `names` lists the vectors in file order and `complex_names` those of them
    that are complex. Returns a dict with 'x', the first scale column, and one
    numpy array per name (complex128 for complex names, float64 otherwise).

    Raises ValueError on a missing or unreadable file, an empty file, a header
    or other non-numeric token, a row with the wrong column count, a value
    that is not finite, a blank line between rows (a multi-dimensional
    vector), or scale columns that disagree.
    """
    names = list(names)
    complex_names = set(complex_names)
    if not names:
        raise ValueError("no vector names given")
    if len(set(names)) != len(names) or "x" in names:
        raise ValueError(f"vector names must be unique and not 'x': {names}")
    unknown = complex_names - set(names)
    if unknown:
        raise ValueError(f"complex names not among the names: {sorted(unknown)}")

    widths = [3 if name in complex_names else 2 for name in names]
    columns = sum(widths)

    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read wrdata file {path}: {error}") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")

    rows = []
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens:
            raise ValueError(f"{path}:{number}: blank line between rows")
        if len(tokens) != columns:
            raise ValueError(
                f"{path}:{number}: {len(tokens)} columns, expected {columns} "
                f"for {names} with complex {sorted(complex_names)}"
            )
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric token in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: value not finite in {line.strip()!r}")
        rows.append(values)
    table = np.array(rows)

    result = {}
    column = 0
    for name, width in zip(names, widths):
        scale = table[:, column]
        if "x" not in result:
            result["x"] = scale
        elif not np.array_equal(scale, result["x"]):
            raise ValueError(f"{path}: scale column of {name} disagrees with the first")
        if width == 3:
            result[name] = table[:, column + 1] + 1j * table[:, column + 2]
        else:
            result[name] = table[:, column + 1]
        column += width
    return result


LOG_FAILURE = re.compile(r"\berror\b|timestep too small|aborted|singular matrix|no such vector", re.IGNORECASE)
GMIN_DONE = re.compile(r"gmin stepping completed", re.IGNORECASE)
GMIN_START = re.compile(r"starting (dynamic )?gmin stepping", re.IGNORECASE)


def log_failures(text):
    """The lines of an ngspice log that void its run.

    A singular matrix met inside gmin stepping, which ngspice then completes (with or
    without announcing the stepping between the two), is passed over: the operating point that follows is a converged one. Every other
    singular matrix, error, abort or too-small timestep counts.
    """
    lines = text.splitlines()
    failures = []
    for number, line in enumerate(lines):
        if not LOG_FAILURE.search(line):
            continue
        if "singular matrix" in line.lower():
            # ngspice may announce the stepping between the warning and its completion
            following = [later for later in lines[number + 1:number + 6] if later.strip()]
            if following and GMIN_START.search(following[0]):
                following = following[1:]
            if following and GMIN_DONE.search(following[0]):
                continue
        failures.append(line)
    return failures
