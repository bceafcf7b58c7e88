import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from fimra import FimraError
from fimra.run import PACKAGE_ROOT

# signoff runs these benches on the fixed sample structures/signoff.toml, and the main job judges their rows on
# every structure of its list
SAMPLED_BENCHES = ("cbcm", "cbcm_leaky", "cbcm_step")

CONFIGURATION = PACKAGE_ROOT / "signoff" / "fimra.toml"


class SampleError(FimraError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    least: float = None
    most: float = None

    @property
    def key(self):
        return f"{self.bench}.{self.figure}"

    def bound_text(self):
        if self.least is not None and self.most is not None:
            return f"{self.least:g} to {self.most:g}"
        return f"at least {self.least:g}" if self.least is not None else f"at most {self.most:g}"

    def miss(self, value):
        """How value misses the row, or None where it holds."""
        if not math.isfinite(value):
            return f"{value!r} is not a finite value"
        if self.least is not None and value < self.least:
            return f"{value:.6g} is under its least {self.least:g}"
        if self.most is not None and value > self.most:
            return f"{value:.6g} is over its most {self.most:g}"
        return None


def _load(path, root, seen):
    path = Path(path)
    if path in seen:
        raise SampleError(f"{path} includes itself")
    seen.add(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise SampleError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SampleError(f"{path}: {error}") from None
    entries = list(data.get("spec", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        entries += _load(Path(root) / name, root, seen)
    return entries


def rows(path=CONFIGURATION, root=PACKAGE_ROOT, benches=SAMPLED_BENCHES):
    """The specification rows of signoff's configuration and its includes (paths from the project's root) that
    read a figure of the benches."""
    found = []
    for entry in _load(path, root, set()):
        where = f"{path}: row {entry.get('name')!r}"
        figure = entry.get("figure")
        if not isinstance(figure, str) or figure.count(".") != 1:
            raise SampleError(f"{where} has no figure BENCH.NAME")
        bench, name = figure.split(".")
        if bench not in benches:
            continue
        bounds = [entry.get(key) for key in ("min", "max")]
        if all(bound is None for bound in bounds):
            raise SampleError(f"{where} has neither min nor max")
        if any(bound is not None and (isinstance(bound, bool) or not isinstance(bound, (int, float))
                                      or not math.isfinite(bound)) for bound in bounds):
            raise SampleError(f"{where} has a bound that is not a finite number")
        found.append(Row(entry.get("name", figure), bench, name, *bounds))
    missing = [bench for bench in benches if not any(row.bench == bench for row in found)]
    if missing:
        raise SampleError(f"{path} has no row on the figures of {', '.join(missing)}")
    return found


@dataclass(frozen=True)
class Worst:
    row: Row
    side: str
    value: float
    structure: str
    judged: int

    @property
    def verdict(self):
        return "miss" if self.row.miss(self.value) else "holds"


def worst(row, values):
    """The least and the greatest of (structure, value) pairs against the row's bounds, each with its structure.

    A non-finite value is the worst of all. The first of equal values in list order is kept.
    """
    if not values:
        raise SampleError(f"row {row.name}: no structure printed {row.key}")
    found = []
    for side, bound, better in (("least", row.least, lambda a, b: a < b), ("greatest", row.most, lambda a, b: a > b)):
        if bound is None:
            continue
        pick = None
        for structure, value in values:
            if not math.isfinite(value):
                pick = (structure, value)
                break
            if pick is None or better(value, pick[1]):
                pick = (structure, value)
        found.append(Worst(row, side, pick[1], pick[0], len({structure for structure, _ in values})))
    return found


def judge(table_rows, figures):
    """The worst of every row over the structures, and a line for each row and structure that misses it.

    figures maps each bench to {structure: [(figure, value) ...]} as the bench prints them. Every structure that a
    bench covers must print each of that bench's row figures once at least. A figure that could not be computed is
    given as its error's text in place of a value.
    """
    worsts, misses = [], []
    for row in table_rows:
        covered = figures.get(row.bench)
        if not covered:
            raise SampleError(f"row {row.name}: the run has no figures of the {row.bench} bench")
        values = []
        for structure, printed in covered.items():
            mine = [value for name, value in printed if name == row.figure]
            failed = [value for value in mine if isinstance(value, str)]
            if not mine:
                misses.append(f"{row.name}: {structure} printed no {row.key}")
            elif failed:
                misses.append(f"{row.name}: {structure} {row.key} could not be computed: {failed[0]}")
            else:
                own = worst(row, [(structure, value) for value in mine])
                missed = [found for found in own if found.verdict == "miss"]
                if missed:
                    misses.append(f"{row.name}: {structure} {row.key} {row.miss(missed[0].value)} "
                                  f"({row.bound_text()})")
                values += [(structure, value) for value in mine]
        if values:
            worsts += worst(row, values)
    return worsts, misses
