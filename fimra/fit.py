import math
from dataclasses import dataclass

import numpy as np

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
