import math
from dataclasses import dataclass

import numpy as np

from fimra import FimraError

LEAST_POINTS = 3


@dataclass(frozen=True)
class LineFit:
    slope: float
    intercept: float
    slope_error: float
    intercept_error: float
    residuals: tuple

    def __call__(self, x):
        return self.intercept + self.slope * np.asarray(x, dtype=float)


def fit_line(x, y):
    """Ordinary least-squares line through (x, y) with the standard errors of slope and intercept."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"a line fit needs two equal flat lists, not shapes {x.shape} and {y.shape}")
    if x.size < LEAST_POINTS:
        raise ValueError(f"a line fit needs at least {LEAST_POINTS} points, not {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a line fit was given a non-finite value")
    if np.unique(x).size != x.size:
        raise ValueError(f"a line fit was given a repeated abscissa: {sorted(x.tolist())}")

    centre = x.mean()
    spread = float(np.sum((x - centre) ** 2))
    slope = float(np.sum((x - centre) * (y - y.mean())) / spread)
    intercept = float(y.mean() - slope * centre)
    residuals = y - (intercept + slope * x)
    variance = float(np.sum(residuals**2)) / (x.size - 2)
    return LineFit(
        slope=slope,
        intercept=intercept,
        slope_error=math.sqrt(variance / spread),
        intercept_error=math.sqrt(variance * (1 / x.size + centre**2 / spread)),
        residuals=tuple(float(value) for value in residuals),
    )


# an intercept this many standard errors below zero is a sign fault, not noise
SIGN_FAULT_ERRORS = 3

# the leakage bound is the intercept plus this many standard errors
LEAKAGE_ERRORS = 2


class SignFault(FimraError, ValueError):
    pass


@dataclass(frozen=True)
class FrequencyFit:
    """Supply current difference (A) against clock frequency (Hz) at supply vdd (V)."""
    frequencies: tuple
    currents: tuple
    vdd: float
    line: LineFit

    @property
    def c(self):
        """Capacitance from the slope, in fF."""
        return self.line.slope / self.vdd * 1e15

    @property
    def c_error(self):
        return self.line.slope_error / self.vdd * 1e15

    @property
    def leakage(self):
        return self.line.intercept

    @property
    def leakage_error(self):
        return self.line.intercept_error

    @property
    def dividing(self):
        """C = I / (V f) at each point, in fF."""
        return tuple(dividing(self.frequencies, self.currents, self.vdd))

    def leakage_bound(self):
        return leakage_bound(self.line)


def dividing(frequencies, currents, vdd):
    frequencies = np.asarray(frequencies, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if frequencies.shape != currents.shape:
        raise ValueError(f"{frequencies.size} frequencies for {currents.size} currents")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(currents))):
        raise ValueError("the dividing method was given a non-finite value")
    if not (np.all(frequencies > 0) and vdd > 0):
        raise ValueError("the dividing method needs positive frequencies and supply")
    return [float(value) for value in currents / (vdd * frequencies) * 1e15]


def fit_frequency(frequencies, currents, vdd):
    """Least-squares line of current against frequency: slope / V is C, the intercept the leakage."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd!r} V is not a positive number")
    if not all(math.isfinite(value) and value > 0 for value in np.ravel(np.asarray(frequencies, dtype=float))):
        raise ValueError(f"frequencies must be positive numbers, not {list(frequencies)}")
    line = fit_line(frequencies, currents)
    return FrequencyFit(tuple(float(value) for value in frequencies), tuple(float(value) for value in currents),
                        float(vdd), line)


def leakage_bound(line):
    """max(intercept, 0) plus two standard errors; an intercept below -3 standard errors raises."""
    if line.intercept < -SIGN_FAULT_ERRORS * line.intercept_error:
        raise SignFault(
            f"intercept {line.intercept:.4g} is {-line.intercept / line.intercept_error:.2f} standard errors "
            f"below zero (limit {SIGN_FAULT_ERRORS}); a current of the wrong sign")
    return max(line.intercept, 0.0) + LEAKAGE_ERRORS * line.intercept_error
