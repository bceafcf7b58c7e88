import math
from dataclasses import dataclass

import numpy as np

from fimra import FimraError
from fimra.fit import LEAST_POINTS, fit_line
from fimra.wiremodel import STEP_FACTOR, Judged, worst


class PredictionError(FimraError, ValueError):
    pass


# a line needs LEAST_POINTS to keep a residual, and a third coefficient needs one point more
LEAST_QUADRATIC_POINTS = LEAST_POINTS + 1

# the fit works in mm and ps, so that the columns 1, L and L^2 are of like size
LENGTH_SCALE = 1000.0
DELAY_SCALE = 1e-12

SLEW_TERM = "input slew growing with length"


@dataclass(frozen=True)
class QuadraticFit:
    """Stage delay a + bL + cL^2 in s, with L in um, and the standard error of each coefficient."""
    a: float
    b: float
    c: float
    a_error: float
    b_error: float
    c_error: float
    lengths: tuple
    residuals: tuple

    def __call__(self, length):
        length = np.asarray(length, dtype=float)
        return self.a + self.b * length + self.c * length**2

    def slope(self, length):
        """Local slope b + 2cL in s/um."""
        return self.b + 2 * self.c * np.asarray(length, dtype=float)


def fit_quadratic(lengths, delays):
    """Least-squares a + bL + cL^2 through delays (s) at lengths (um), with standard errors from the residual."""
    lengths = np.asarray(lengths, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if lengths.ndim != 1 or lengths.shape != delays.shape:
        raise PredictionError(f"a quadratic fit needs two equal flat lists, not shapes {lengths.shape} "
                              f"and {delays.shape}")
    if lengths.size < LEAST_QUADRATIC_POINTS:
        raise PredictionError(f"a quadratic fit needs at least {LEAST_QUADRATIC_POINTS} points to keep a "
                              f"residual, not {lengths.size}")
    if not (np.all(np.isfinite(lengths)) and np.all(np.isfinite(delays))):
        raise PredictionError("a quadratic fit was given a non-finite value")
    if np.unique(lengths).size != lengths.size:
        raise PredictionError(f"a quadratic fit was given a repeated length: {sorted(lengths.tolist())}")

    x = lengths / LENGTH_SCALE
    y = delays / DELAY_SCALE
    matrix = np.vander(x, 3, increasing=True)
    q, r = np.linalg.qr(matrix)
    coefficients = np.linalg.solve(r, q.T @ y)
    residuals = y - matrix @ coefficients
    variance = float(np.sum(residuals**2)) / (x.size - 3)
    inverse = np.linalg.inv(r)
    errors = np.sqrt(variance * np.diag(inverse @ inverse.T))

    scales = DELAY_SCALE / LENGTH_SCALE ** np.arange(3)
    a, b, c = (float(value) for value in coefficients * scales)
    a_error, b_error, c_error = (float(value) for value in errors * scales)
    return QuadraticFit(a, b, c, a_error, b_error, c_error, tuple(float(value) for value in lengths),
                        tuple(float(value) * DELAY_SCALE for value in residuals))


def stage_delays(cell, pairs):
    """(length in um, stage delay in s) pairs of one cell, checked and sorted by length."""
    try:
        points = [(float(length), float(delay)) for length, delay in pairs]
    except (TypeError, ValueError) as error:
        raise PredictionError(f"{cell}: stage delays must be (length, delay) pairs of numbers ({error})") from error
    for length, delay in points:
        if not (math.isfinite(length) and length > 0):
            raise PredictionError(f"{cell}: length {length!r} um is not a positive number")
        if not (math.isfinite(delay) and delay > 0):
            raise PredictionError(f"{cell}: stage delay {delay!r} s at {length:g} um is not a positive number")
    lengths = [length for length, _ in points]
    repeated = sorted({length for length in lengths if lengths.count(length) > 1})
    if repeated:
        raise PredictionError(f"{cell}: length(s) {', '.join(f'{length:g}' for length in repeated)} um given twice")
    return sorted(points)


@dataclass(frozen=True)
class HeldOut(Judged):
    """The fit on every other length, against the measured stage delay at a length it did not see."""
    cell: str
    length: float
    value: float
    reference: float
    fit: QuadraticFit


def hold_out(cell, pairs, length):
    """Fit every pair but the one at length, and judge the curve there."""
    points = stage_delays(cell, pairs)
    kept = [point for point in points if point[0] != length]
    if len(kept) == len(points):
        raise PredictionError(f"{cell}: no stage delay at {length:g} um to hold out")
    fit = fit_quadratic([point[0] for point in kept], [point[1] for point in kept])
    measured = dict(points)[length]
    return HeldOut(cell, float(length), float(fit(length)), measured, fit)


@dataclass(frozen=True)
class Prediction:
    """Stage delay against wire length for one cell."""
    cell: str
    lengths: tuple
    delays: tuple
    whole: QuadraticFit
    held_out: tuple

    @property
    def worst(self):
        return worst(self.held_out)

    @property
    def bound_ratio(self):
        return self.worst.bound_ratio

    def curve(self):
        """Measured delay, curve and local slope at each drawn length, in ps and ps/um."""
        return [{"cell": self.cell, "length_um": length, "stage_delay_ps": delay * 1e12,
                 "curve_ps": float(self.whole(length)) * 1e12,
                 "slope_ps_per_um": float(self.whole.slope(length)) * 1e12}
                for length, delay in zip(self.lengths, self.delays)]


def predict(cell, pairs):
    """The fit on every length, and the held-out fit rotated over every length but the shortest and longest."""
    points = stage_delays(cell, pairs)
    needed = LEAST_QUADRATIC_POINTS + 1
    if len(points) < needed:
        raise PredictionError(f"{cell} has {len(points)} lengths; holding one out and keeping a residual "
                              f"needs {needed}")
    lengths = tuple(point[0] for point in points)
    delays = tuple(point[1] for point in points)
    held_out = tuple(hold_out(cell, points, length) for length in lengths[1:-1])
    return Prediction(cell, lengths, delays, fit_quadratic(lengths, delays), held_out)


def worst_prediction(predictions):
    """The held-out length with the largest bound ratio over every cell, which row ring_prediction prints."""
    ordered = sorted(predictions, key=lambda prediction: prediction.cell)
    return worst(held for prediction in ordered for held in prediction.held_out)


def wire_term(resistance, capacitance):
    """0.38 r c in s/um^2, from line A's resistance (ohm/um) and capacitance (F/um) per um."""
    values = []
    for name, value in (("resistance", resistance), ("capacitance", capacitance)):
        try:
            values.append(float(value))
        except (TypeError, ValueError):
            values.append(math.nan)
        if not (math.isfinite(values[-1]) and values[-1] > 0):
            raise PredictionError(f"line A's {name} per um {value!r} is not a positive number")
    return STEP_FACTOR * values[0] * values[1]


def line_per_micron(lengths, resistances, capacitances):
    """Resistance (ohm/um) and capacitance (F/um) of line A per um, the slopes over its drawn lengths."""
    resistance = fit_line(lengths, resistances).slope
    capacitance = fit_line(lengths, capacitances).slope
    return resistance, capacitance


@dataclass(frozen=True)
class AgainstWire:
    """The fitted c against the wire's own 0.38 r c.

    The wire's step response gives 0.38 r c L^2 of each stage delay, but every stage is driven by the far end
    of the previous stage's wire, whose slew also grows with length, and the stage delay grows with that slew.
    The difference between c and 0.38 r c is that input-slew term, so it is printed and no bound is set on it.
    """
    cell: str
    c: float
    c_error: float
    wire: float

    label = f"c - 0.38 r c ({SLEW_TERM})"

    @property
    def slew(self):
        return self.c - self.wire

    @property
    def ratio(self):
        return self.c / self.wire

    def row(self):
        return {"cell": self.cell, "c_ps_per_um2": self.c * 1e12, "c_error_ps_per_um2": self.c_error * 1e12,
                "wire_ps_per_um2": self.wire * 1e12, "slew_ps_per_um2": self.slew * 1e12,
                "c_over_wire": self.ratio}


def against_wire(prediction, resistance, capacitance):
    """c of the fit on every length against 0.38 r c, r and c being line A's per um."""
    fit = prediction.whole
    return AgainstWire(prediction.cell, fit.c, fit.c_error, wire_term(resistance, capacitance))
