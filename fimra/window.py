import math
from dataclasses import dataclass

import numpy as np

from fimra import FimraError

# upper bound: the conduction time holds this many time constants
CHARGE_TIME_CONSTANTS = 5

# lower bound: the signal is this many times the leakage bound
SIGNAL_OVER_LEAKAGE = 10

POINTS = 5
SPAN = 10

# top frequency kept to this many significant digits, rounded down
DIGITS = 3

# a residual under ngspice's default vntol counts as a line charged to the rail
RESIDUAL_FLOOR = 1e-6


class WindowError(FimraError, ValueError):
    pass


def time_constant(r_switch, r_wire, c):
    """tau = R_sw C + R_w C / 2, in s from ohm and F."""
    for name, value in (("switch resistance", r_switch), ("wire resistance", r_wire), ("capacitance", c)):
        if not (math.isfinite(value) and value > 0):
            raise WindowError(f"{name} {value!r} is not a positive number")
    return r_switch * c + 0.5 * r_wire * c


def conduction_time(frequency, edge, dead):
    """Time a switch's gate rests at its on level in each half period."""
    return 0.5 / frequency - 2 * dead - 2 * edge


def highest_frequency(tau, edge, dead):
    """The frequency at which the conduction time is exactly 5 tau."""
    return 1 / (2 * (CHARGE_TIME_CONSTANTS * tau + 2 * dead + 2 * edge))


def lowest_frequency(leakage, c, vdd):
    """The frequency at which the signal C V f is exactly 10 times the leakage (A, F, V)."""
    return SIGNAL_OVER_LEAKAGE * leakage / (c * vdd)


def round_down(value, digits=DIGITS):
    scale = 10 ** (math.floor(math.log10(value)) - digits + 1)
    return math.floor(value / scale) * scale


@dataclass(frozen=True)
class Plan:
    structure: str
    frequencies: tuple
    tau: float
    r_switch: float
    r_wire: float
    c: float

    @property
    def lowest(self):
        return min(self.frequencies)

    @property
    def highest(self):
        return max(self.frequencies)

    @property
    def centre(self):
        return math.sqrt(self.lowest * self.highest)


def plan(structure, r_switch, r_wire, c, edge, dead, points=POINTS, span=SPAN):
    """Frequencies a decade down from the upper bound, evenly spaced on a log scale."""
    if points < 3:
        raise WindowError(f"{structure}: a sweep needs three points or more, not {points}")
    tau = time_constant(r_switch, r_wire, c)
    top = round_down(highest_frequency(tau, edge, dead))
    frequencies = [round_down(value) for value in np.geomspace(top / span, top, points)]
    if len(set(frequencies)) != points:
        raise WindowError(f"{structure}: {points} points do not fit {top / span:g} to {top:g} Hz")
    return Plan(structure, tuple(frequencies), tau, r_switch, r_wire, c)


def outside(plan, edge, dead, leakage=None, vdd=None):
    """Every planned point outside the window, with the bound it misses."""
    misses = []
    for frequency in plan.frequencies:
        time = conduction_time(frequency, edge, dead)
        if time < CHARGE_TIME_CONSTANTS * plan.tau:
            misses.append(f"{frequency:g} Hz conducts {time * 1e9:.4g} ns, under "
                          f"{CHARGE_TIME_CONSTANTS} tau = {CHARGE_TIME_CONSTANTS * plan.tau * 1e9:.4g} ns")
        if leakage is not None:
            signal = plan.c * vdd * frequency
            if signal < SIGNAL_OVER_LEAKAGE * leakage:
                misses.append(f"{frequency:g} Hz carries {signal * 1e9:.4g} nA, under "
                              f"{SIGNAL_OVER_LEAKAGE} times the leakage bound of {leakage * 1e9:.4g} nA")
    return misses


def refuse_outside(plan, edge, dead, leakage=None, vdd=None):
    misses = outside(plan, edge, dead, leakage, vdd)
    if misses:
        raise WindowError(f"{plan.structure}: plan outside the window: " + "; ".join(misses))


def charge_margin(residual, vdd):
    """-ln(residual / V) / 5 for the far end's residual from the rail at the end of a conduction window."""
    if not (math.isfinite(residual) and math.isfinite(vdd) and vdd > 0):
        raise WindowError(f"residual {residual!r} V or supply {vdd!r} V is not a number")
    return -math.log(max(residual, RESIDUAL_FLOOR) / vdd) / CHARGE_TIME_CONSTANTS


def signal_margin(c, vdd, frequency, leakage):
    """Signal C V f at the lowest planned frequency over ten times the leakage bound (fF, V, Hz, A)."""
    for name, value in (("capacitance", c), ("supply", vdd), ("frequency", frequency)):
        if not (math.isfinite(value) and value > 0):
            raise WindowError(f"{name} {value!r} is not a positive number")
    if not (math.isfinite(leakage) and leakage > 0):
        raise WindowError(f"leakage bound {leakage!r} A is not a positive number")
    return c * 1e-15 * vdd * frequency / (SIGNAL_OVER_LEAKAGE * leakage)
