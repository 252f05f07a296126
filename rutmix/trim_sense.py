import math
from dataclasses import dataclass

import numpy as np

from rutmix.trim import CODES, TOP_TRIALS, comparator_inputs, far_code, trial_decisions


@dataclass(frozen=True)
class DecisiveTrial:
    """The trial on the search's path that the least comparator error would turn.

    margin is X at the trial less X at its far code, and code_step what one code moves X
    on the same node next to the trial, both in volts. previous is the trial before it on
    the path, or None for the first.
    """
    trial: int
    far: int
    on_tap: bool
    margin: float
    code_step: float
    previous: object = None


def search_trials(above):
    """The four trial codes that the search visits, from its decision at every trial code."""
    if len(above) != CODES:
        raise ValueError(f"need {CODES} trial decisions, got {len(above)}")
    code = 0
    trials = []
    for bit in (8, 4, 2, 1):
        trial = code | (bit - 1)
        trials.append(trial)
        if above[trial]:
            code |= bit
    return tuple(trials)


def decisive_trial(readings):
    """The trial on the search's path whose comparator input moves least from its far code.

    The code step is taken towards the next lower code, and towards code 1 at trial 0.
    """
    on_target, on_tap = comparator_inputs(readings)
    trials = []
    path = search_trials(trial_decisions(readings))
    for previous, trial in zip((None,) + path[:-1], path):
        top = trial in TOP_TRIALS
        inputs = on_tap if top else on_target
        far = far_code(trial)
        neighbour = trial - 1 if trial > 0 else 1
        trials.append(DecisiveTrial(trial=trial, far=far, on_tap=top,
                                    margin=float(inputs[trial] - inputs[far]),
                                    code_step=float(abs(inputs[trial] - inputs[neighbour])),
                                    previous=previous))
    decisive = min(trials, key=lambda candidate: abs(candidate.margin))
    if not decisive.code_step > 0:
        raise ValueError(f"one code does not move the comparator input at trial {decisive.trial}")
    return decisive


def ramp_level(points, times):
    """The level of a piecewise-linear source, given as (time, level) pairs, at the given times."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 2:
        raise ValueError("a ramp needs at least two (time, level) points")
    if not np.all(np.isfinite(points)) or not np.all(np.diff(points[:, 0]) > 0):
        raise ValueError("ramp times must be finite and rise strictly")
    times = np.asarray(times, dtype=float)
    if np.any(times < points[0, 0]) or np.any(times > points[-1, 0]):
        raise ValueError("a time lies outside the ramp")
    return np.interp(times, points[:, 0], points[:, 1])


def first_crossing(time, values, threshold, rising, start):
    """The first time after start at which values cross threshold in the given sense,
    interpolated between samples, or ValueError when there is none."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise ValueError("time and values must be equal one-dimensional arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values)) and math.isfinite(threshold)):
        raise ValueError("time, values and threshold must be finite")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time must rise strictly")
    above = values > threshold
    changes = above[1:] != above[:-1]
    sense = above[1:] if rising else ~above[1:]
    found = np.nonzero(changes & sense & (time[1:] > start))[0]
    if not len(found):
        direction = "rising" if rising else "falling"
        raise ValueError(f"no {direction} crossing of {threshold:g} after {start:g} s")
    after = found[0] + 1
    before = after - 1
    fraction = (threshold - values[before]) / (values[after] - values[before])
    return float(time[before] + fraction * (time[after] - time[before]))


def comparator_error(flip_up, flip_down, margin):
    """The rise of the comparator input from its far code at which `higher` flips, in volts.

    The bench adds a source in series with the selected target, so the comparator sees its
    input rise by margin less the source. flip_up is the source where `higher` falls as the
    source ramps up, and flip_down where it rises again as the source ramps down; their mean
    cancels the comparator's delay. An ideal comparator flips at a rise of 0.
    """
    values = [float(flip_up), float(flip_down), float(margin)]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("flip levels and margin must be finite")
    return margin - (flip_up + flip_down) / 2


def decision_error_codes(error, code_step):
    """The comparator's error in units of one code at the decisive trial."""
    if not (math.isfinite(error) and math.isfinite(code_step)):
        raise ValueError("error and code step must be finite")
    if not code_step > 0:
        raise ValueError(f"code step must be positive, got {code_step:g}")
    return error / code_step
