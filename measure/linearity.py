from dataclasses import dataclass

import numpy as np

from measure.records import read_ramp

CODE_COUNT = 8
STEP_TOLERANCE = 0.02  # share of the mean step that one step may differ by
MIN_STEPS_PER_CODE = 20


@dataclass
class Linearity:
    transitions: np.ndarray  # volts, transitions 1 to 7
    width: float  # average inner code width of the endpoint line, volts
    dnl: np.ndarray  # LSB, codes 1 to 6
    inl: np.ndarray  # LSB, transitions 1 to 7

    @property
    def worst_dnl(self):
        return float(np.abs(self.dnl).max())

    @property
    def worst_inl(self):
        return float(np.abs(self.inl).max())


def ramp_step(inputs):
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or inputs.size < 3:
        raise ValueError(f"a ramp needs at least 3 points in one column, got shape {inputs.shape}")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("the ramp holds an input that is not a finite number")

    steps = np.diff(inputs)
    if np.any(steps <= 0):
        where = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise ValueError(f"the ramp is not rising at point {where}: {inputs[where]:.9g} V after {inputs[where - 1]:.9g} V")
    step = (inputs[-1] - inputs[0]) / (inputs.size - 1)
    uneven = np.abs(steps - step) > STEP_TOLERANCE * step
    if np.any(uneven):
        where = int(np.flatnonzero(uneven)[0]) + 1
        raise ValueError(f"the ramp step is not uniform at point {where}: {steps[where - 1]:.6g} V against a mean of {step:.6g} V")
    return step


def transition_levels(inputs, codes):
    # Code density: transition k lies where the ramp has spent as many steps below
    # code k as the record holds codes under k, so a noisy decision near a
    # threshold only moves counts between its two codes.
    step = ramp_step(inputs)
    codes = np.asarray(codes)
    if codes.shape != np.shape(inputs):
        raise ValueError(f"{codes.size} codes for {np.size(inputs)} inputs")
    if codes.dtype.kind not in "iu":
        raise ValueError("codes must be integers")
    if codes.min() < 0 or codes.max() >= CODE_COUNT:
        bad = codes[(codes < 0) | (codes >= CODE_COUNT)][0]
        raise ValueError(f"code {bad} is outside 0..{CODE_COUNT - 1}")

    # The end codes must be reached, or the outer transitions lie off the record
    if codes[0] != 0:
        raise ValueError(f"the ramp starts in code {codes[0]}, not in code 0")
    if codes[-1] != CODE_COUNT - 1:
        raise ValueError(f"the ramp ends in code {codes[-1]}, not in code {CODE_COUNT - 1}")

    counts = np.bincount(codes, minlength=CODE_COUNT)
    below = np.cumsum(counts)[:-1]
    return inputs[0] + step * (below - 0.5), step


def linearity(inputs, codes):
    transitions, step = transition_levels(inputs, codes)
    inner = CODE_COUNT - 2
    width = (transitions[-1] - transitions[0]) / inner
    if width < MIN_STEPS_PER_CODE * step:
        raise ValueError(f"the inner codes span {width / step:.1f} ramp steps each on average, "
                         f"fewer than the {MIN_STEPS_PER_CODE} a code histogram needs")

    dnl = np.diff(transitions) / width - 1
    line = transitions[0] + width * np.arange(CODE_COUNT - 1)
    inl = (transitions - line) / width
    return Linearity(transitions, width, dnl, inl)


def ramp_linearity(path):
    inputs, codes = read_ramp(path)
    try:
        return linearity(inputs, codes)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
