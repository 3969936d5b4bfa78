import itertools
import math
from dataclasses import dataclass

import numpy as np

from . import extract, readslice
from .extract import Box, ExtractError
from .study import PARAMETERS, UNITS

FIGURES = ("read_delay", "sense_delay", "reset_delay", "read_current")
SIDES = ("bitline", "sense")
# the span is rounded outward to these steps (nm, mV, mV), as the monitor surface's derived span is
SPAN_STEP = (0.5, 2.0, 2.0)
CHECK_LIMIT = 0.01


class SurfaceError(ValueError):
    pass


def span(study, points):
    """The box that holds every point by the study's margin, rounded outward."""
    points = _points(points)
    margin = np.array(study.surface["margin"])
    step = np.array(SPAN_STEP)
    low = np.floor((points.min(axis=0) - margin) / step) * step
    high = np.ceil((points.max(axis=0) + margin) / step) * step
    return Box(tuple(float(value) for value in low), tuple(float(value) for value in high))


def _points(points):
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != len(PARAMETERS) or not len(points):
        raise SurfaceError("the slice surface's span needs at least one point of three shifts")
    if not np.all(np.isfinite(points)):
        raise SurfaceError("a predicted shift is not finite")
    return points


@dataclass(frozen=True)
class Frame:
    """The span of the predicted die shifts along their principal axes.

    Shifts are scaled by the box that holds the points (box.coded), and the principal axes of
    the scaled points set the frame. Its extent along each axis holds every point by the study's
    margin projected on that axis, and coordinates run from -1 to 1 across it.
    """
    box: Box
    mean: tuple
    axes: tuple
    low: tuple
    high: tuple

    def coded(self, point):
        along = np.asarray(self.axes).T @ (self.box.coded(point) - np.asarray(self.mean))
        low, high = np.asarray(self.low), np.asarray(self.high)
        return 2 * (along - low) / (high - low) - 1

    def point(self, coordinates):
        low, high = np.asarray(self.low), np.asarray(self.high)
        along = low + (high - low) * (np.asarray(coordinates, dtype=float) + 1) / 2
        scaled = np.asarray(self.mean) + np.asarray(self.axes) @ along
        return tuple(round(float(value), 4) for value in self.box.centre + self.box.half * scaled)

    def contains(self, point, slack=1e-4):
        # the slack covers the rounding of design points to 1e-4 nm or mV
        return bool(np.all(np.abs(self.coded(point)) <= 1 + slack))


def frame(study, points):
    points = _points(points)
    if len(points) < len(PARAMETERS) + 1:
        raise SurfaceError(f"{len(points)} predicted dies cannot set three principal axes")
    box = span(study, points)
    scaled = box.coded(points)
    mean = scaled.mean(axis=0)
    _, _, rows = np.linalg.svd(scaled - mean, full_matrices=False)
    # the sign of each axis is fixed so that its largest component is positive
    axes = np.array([row * (1 if row[np.argmax(np.abs(row))] > 0 else -1) for row in rows]).T
    along = (scaled - mean) @ axes
    gap = np.abs(axes).T @ (np.array(study.surface["margin"]) / box.half)
    return Frame(box, tuple(mean), tuple(map(tuple, axes)), tuple(along.min(axis=0) - gap),
                 tuple(along.max(axis=0) + gap))


# the third axis is thin (the die-to-die draws and the margin), so no square is fitted along it
FORM = [powers for powers in extract.exponents(3, 2) if powers[2] <= 1]
LINEAR = extract.exponents(3, 1)
# each figure is fitted through a transform that keeps it smooth over the span
TRANSFORMS = {
    "time": (lambda value: value * 1e9, lambda value: value * 1e-9),
    "log": (lambda value: math.log(value * 1e9), lambda value: math.exp(value) * 1e-9),
    # the bitline's time to turn the output grows steeply towards the boundary, its inverse square less so
    "inverse square": (lambda value: (1e-9 / value) ** 2,
                       lambda value: 1e-9 / math.sqrt(value) if value > 0 else math.inf),
    "current": (lambda value: value * 1e6, lambda value: value * 1e-6),
}
LEVELS = (-1.0, -0.5, 0.0, 0.5, 1.0)
# halvings of each grid interval where the read arc changes regime
ROUNDS = 3
# design points are rounded to 1e-4 nm or mV, which moves their coordinates by up to about 1e-5
ON_LEVEL = 1e-3


def design(frame):
    """A 5 by 5 grid over the first two axes; each line along the first axis lies at one end of the third,
    the ends alternating from line to line."""
    return [frame.point((a, b, third(j))) for j, b in enumerate(LEVELS) for a in LEVELS]


def third(line):
    return 1.0 if line % 2 == 0 else -1.0


def _lines(frame, points, sides):
    """The decks of each line of the grid along the first axis, in order: (coordinate, side)."""
    lines = []
    for j, b in enumerate(LEVELS):
        line = sorted((float(frame.coded(point)[0]), side) for point, side in zip(points, sides)
                      if abs(frame.coded(point)[1] - b) < ON_LEVEL and abs(frame.coded(point)[2] - third(j)) < ON_LEVEL)
        lines.append((b, third(j), line))
    return lines


def bracket(frame, points, sides):
    """The next deck of each line of the grid whose decks change side along the first axis: the midpoint of the
    closest pair of its decks on either side. points and sides hold every deck run so far."""
    found = []
    for b, end, line in _lines(frame, points, sides):
        for (a, low_side), (c, high_side) in zip(line, line[1:]):
            if low_side != high_side:
                found.append(frame.point(((a + c) / 2, b, end)))
    return found


# the boundary's form by the number of lines that cross it: powers of the second and third axes
BOUNDARY_FORMS = {1: [(0, 0)], 2: [(0, 0), (1, 0)], 3: [(0, 0), (1, 0), (0, 1)], 4: [(0, 0), (1, 0), (0, 1), (2, 0)]}


@dataclass
class Boundary:
    """The first axis's coordinate at which the read arc changes regime, over the other two axes, with the
    bitline side below it; half the widest final bracket gives its width."""
    powers: list
    coefficients: np.ndarray
    half_width: float
    crossings: list

    def __call__(self, coded):
        return float(sum(c * coded[1] ** p * coded[2] ** q for c, (p, q) in zip(self.coefficients, self.powers)))

    def distance(self, coded):
        """Along the first axis, negative on the bitline side."""
        return float(coded[0]) - self(coded)


def fit_boundary(frame, points, sides):
    """The boundary through the midpoint of each line's final bracket; None where no line changes side."""
    crossings, widths = [], []
    for b, end, line in _lines(frame, points, sides):
        changes = [(a, c, low_side) for (a, low_side), (c, high_side) in zip(line, line[1:]) if low_side != high_side]
        if len(changes) > 1:
            raise SurfaceError(f"the read arc changes regime {len(changes)} times on the grid line at "
                               f"({b:g}, {end:g}) of the second and third axes")
        if changes:
            a, c, low_side = changes[0]
            if low_side != "bitline":
                raise SurfaceError(f"the bitline side lies above the boundary on the grid line at ({b:g}, {end:g})")
            crossings.append(((a + c) / 2, b, end))
            widths.append((c - a) / 2)
    if not crossings:
        return None
    powers = BOUNDARY_FORMS[min(len(crossings), max(BOUNDARY_FORMS))]
    matrix = np.array([[b ** p * end ** q for p, q in powers] for _, b, end in crossings])
    try:
        coefficients, _, _ = extract.solve(matrix, np.array([a for a, _, _ in crossings]))
    except ExtractError as error:
        raise SurfaceError(f"the read arc's boundary: {error}; the fit is refused") from None
    return Boundary(powers, coefficients, max(widths), crossings)


def on_levels(frame, point):
    """The axes along which a point sits on a level of the grid."""
    coded = frame.coded(point)
    found = [axis for axis in (0, 1) if any(abs(coded[axis] - level) < ON_LEVEL for level in LEVELS)]
    if any(abs(coded[2] - level) < ON_LEVEL for level in (-1.0, 1.0)):
        found.append(2)
    return found


@dataclass
class Polynomial:
    box: object
    powers: list
    coefficients: np.ndarray
    transform: str = "time"

    def __call__(self, point):
        value = float(extract._monomials(self.box.coded(point), self.powers) @ self.coefficients)
        return TRANSFORMS[self.transform][1](value)


def fit_polynomial(box, points, values, powers, what, transform="time"):
    """Least squares in coded shifts, refused below full rank."""
    if len(points) < len(powers):
        raise SurfaceError(f"{what}: {len(points)} decks for {len(powers)} terms; the fit is refused")
    forward = TRANSFORMS[transform][0]
    matrix = np.array([extract._monomials(box.coded(point), powers) for point in points])
    try:
        coefficients, _, _ = extract.solve(matrix, np.array([forward(value) for value in values]))
    except ExtractError as error:
        raise SurfaceError(f"{what}: {error}; the fit is refused") from None
    return Polynomial(box, powers, coefficients, transform)


def side_of(values):
    """The side of a deck: bitline where the output turned before the sense enable rose."""
    return "bitline" if values["read_delay"] < values["sense_delay"] else "sense"


@dataclass
class Surface:
    """The slice's figures in the three shifts; the read arc in two pieces split where it equals the sense
    enable's delay. A piece whose side holds no deck is None."""
    box: object
    sense: Polynomial
    reset: Polynomial
    current: Polynomial
    bitline: object
    output: object
    boundary: object
    counts: dict

    def check_inside(self, point, name="a die"):
        if not self.box.contains(point):
            raise SurfaceError(f"{name} at {shifts_text(point)} lies outside the slice surface's span; "
                               f"it is refused")

    def margin(self, point):
        """The distance from the boundary along the first axis, negative on the bitline side."""
        if self.bitline is None:
            return math.inf
        if self.output is None:
            return -math.inf
        if self.boundary is None:
            raise SurfaceError("decks lie on both sides of the read arc's boundary, but no grid line crosses it")
        return self.boundary.distance(self.box.coded(point))

    def side(self, point):
        return "bitline" if self.margin(point) < 0 else "sense"

    def evaluate(self, point, name="a die"):
        self.check_inside(point, name)
        sense = self.sense(point)
        side = self.side(point)
        read = self.bitline(point) if side == "bitline" else sense + self.output(point)
        return {"read_delay": read, "sense_delay": sense, "reset_delay": self.reset(point),
                "read_current": self.current(point), "side": side}


def shifts_text(point):
    return "(" + ", ".join(f"{value:+.4g} {UNITS[shift]}" for shift, value in zip(PARAMETERS, point)) + ")"


def fit(box, points, results):
    """The surface from noise-free decks: sense enable, reset arc and read current over every deck, the
    bitline piece over the decks whose output turned before the sense enable, and the output stage (read arc
    less the sense enable's delay) over the others."""
    for point, values in zip(points, results):
        missing = [figure for figure in FIGURES if not values.get(figure, math.nan) > 0]
        if missing:
            raise SurfaceError(f"the deck at {shifts_text(point)} gave no {', '.join(missing)}")
        if not box.contains(point):
            raise SurfaceError(f"the deck at {shifts_text(point)} lies outside the span")
    sides = [side_of(values) for values in results]
    counts = {side: sides.count(side) for side in SIDES}
    sense = fit_polynomial(box, points, [values["sense_delay"] for values in results], FORM, "sense enable")
    reset = fit_polynomial(box, points, [values["reset_delay"] for values in results], FORM, "reset arc", "log")
    current = fit_polynomial(box, points, [values["read_current"] for values in results], FORM, "read current",
                             "current")
    pieces = {}
    for side, powers, transform, figure in (
            ("bitline", FORM, "inverse square", lambda values: values["read_delay"]),
            ("sense", LINEAR, "time", lambda values: values["read_delay"] - values["sense_delay"])):
        chosen = [(point, values) for point, values, found in zip(points, results, sides) if found == side]
        pieces[side] = None if not chosen else fit_polynomial(
            box, [point for point, _ in chosen], [figure(values) for _, values in chosen], powers,
            f"read arc, {side} piece ({len(chosen)} decks on its side)", transform)
    if pieces["bitline"] is None and pieces["sense"] is None:
        raise SurfaceError("no deck to fit the read arc on")
    boundary = fit_boundary(box, points, sides)
    return Surface(box, sense, reset, current, pieces["bitline"], pieces["sense"], boundary, counts)


@dataclass(frozen=True)
class Check:
    name: str
    point: tuple
    figure: str
    direct: float
    fitted: float
    side: str
    direct_side: str

    @property
    def error(self):
        return (self.fitted - self.direct) / self.direct

    @property
    def passes(self):
        return abs(self.error) < CHECK_LIMIT


def check(surface, named_points, results):
    """Each check deck's figures against the surface, with the piece that the surface takes and the deck's
    own regime."""
    found = []
    for (name, point), values in zip(named_points, results):
        levels = on_levels(surface.box, point)
        if levels:
            raise SurfaceError(f"check deck {name} sits on a level of the design along axis "
                               f"{', '.join(str(axis + 1) for axis in levels)}")
        fitted = surface.evaluate(point, name)
        for figure in FIGURES:
            if not math.isfinite(values.get(figure, math.nan)) or values[figure] == 0:
                raise SurfaceError(f"check deck {name} gave no {figure}")
            found.append(Check(name, tuple(point), figure, values[figure], fitted[figure], fitted["side"],
                               side_of(values)))
    return found


def worst(checks, figure=None):
    chosen = [item for item in checks if figure is None or item.figure == figure]
    if not chosen:
        raise SurfaceError(f"no check of {figure or 'any figure'}")
    return max(chosen, key=lambda item: (abs(item.error), item.name, item.figure))
