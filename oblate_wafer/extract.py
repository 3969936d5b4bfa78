import functools
import math
from dataclasses import dataclass

import numpy as np


class ExtractError(ValueError):
    pass


DIE_COLUMN = "D:"


def log_leak_slope(low, high, span_mv):
    """Change of log leakage per mV of threshold, from two noise-free decks span_mv apart."""
    if span_mv <= 0:
        raise ExtractError("the slope needs a positive threshold span")
    slope = (high - low) / span_mv
    if not slope < 0:
        raise ExtractError(f"log leakage rose with the threshold ({slope:g} per mV)")
    return slope


def local_sigma(log_leaks, slope_per_mv):
    """Device-to-device threshold sigma in mV from the spread of replicas within each sample.

    log_leaks holds one row a sample and one column a replica; the within-sample variance is
    pooled over samples, so every shift that a sample's replicas share cancels.
    """
    data = np.asarray(log_leaks, dtype=float)
    if data.ndim != 2 or data.shape[0] < 1 or data.shape[1] < 2:
        raise ExtractError("local sigma needs at least one sample of at least two replicas")
    if not np.all(np.isfinite(data)):
        raise ExtractError("a log leakage is not finite")
    if slope_per_mv == 0 or not math.isfinite(slope_per_mv):
        raise ExtractError(f"slope {slope_per_mv} cannot convert log leakage into threshold")
    pooled = float(np.mean(np.var(data, axis=1, ddof=1)))
    return math.sqrt(pooled) / abs(slope_per_mv)


def avt_from_sigma(sigma_mv, w_um, l_um):
    """Pelgrom coefficient in mV um of a local sigma measured on a W by L device."""
    if w_um <= 0 or l_um <= 0:
        raise ExtractError("device size must be positive")
    return sigma_mv * math.sqrt(w_um * l_um)


def solve(design, values):
    """Least squares of one or more columns of values on a design of full column rank.

    values: (rows,) or (rows, columns). Returns (coefficients, residual sum of squares, degrees of freedom).
    """
    matrix = np.asarray(design, dtype=float)
    data = np.asarray(values, dtype=float)
    if matrix.ndim != 2 or data.shape[0] != matrix.shape[0]:
        raise ExtractError(f"a design of {matrix.shape} rows cannot fit {data.shape[0]} values")
    if not np.all(np.isfinite(data)):
        raise ExtractError("a value to fit is not finite")
    rank = np.linalg.matrix_rank(matrix)
    if rank < matrix.shape[1]:
        raise ExtractError(f"the design has rank {rank} for {matrix.shape[1]} terms")
    inverse = np.linalg.pinv(matrix)
    coefficients = inverse @ data
    residual = data - matrix @ coefficients
    return coefficients, np.sum(residual * residual, axis=0), matrix.shape[0] - matrix.shape[1]


def nested_fit(within, across=None):
    """Two-stage fit of nested sites, by least squares and the method of moments.

    within: (design, names) of the sites, whose first columns are one indicator a die;
    across: (design, names) of the dies in the same order, or None. The die columns of the
    first stage are the dies' own levels, with pattern and within-die terms taken out, and the
    second stage fits them across the wafer. The within-die variance is the first stage's
    residual mean square; the die-to-die variance is the second stage's residual mean square
    less the part that the within-die variance puts into each die's level.

    Returns a dict of coefficients by name and, where they exist, within_var and die_var,
    each an array over the columns of values.
    """
    def fit(values):
        design, names = within
        dies = sum(1 for name in names if name.startswith(DIE_COLUMN))
        coefficients, rss, freedom = solve(design, values)
        if freedom < 1:
            raise ExtractError("the within-die fit leaves no degree of freedom for its variance")
        result = {name: coefficients[k] for k, name in enumerate(names) if not name.startswith(DIE_COLUMN)}
        result["within_var"] = rss / freedom
        if across is not None:
            matrix, terms = across
            if matrix.shape[0] != dies:
                raise ExtractError(f"{matrix.shape[0]} dies across the wafer for {dies} die levels")
            levels = coefficients[:dies]
            second, rss_dies, freedom_dies = solve(matrix, levels)
            if freedom_dies < 1:
                raise ExtractError("the across-wafer fit leaves no degree of freedom for its variance")
            share = float(np.mean(np.diag(np.linalg.pinv(design.T @ design))[:dies]))
            result.update({name: second[k] for k, name in enumerate(terms)})
            result["die_var"] = rss_dies / freedom_dies - share * result["within_var"]
        return result
    return fit


def sigma(variance):
    """The root of a variance estimate, zero where the method of moments gave a negative one."""
    return np.sqrt(np.maximum(variance, 0.0))


# forward surface: each figure's shifts (columns of PARAMETERS) and total degree
SURFACE_FIGURES = ("freq_norm", "leak_n_norm", "leak_p_norm")
SURFACE_TERMS = {"freq_norm": ((0, 1, 2), 3), "leak_n_norm": ((0, 1), 4), "leak_p_norm": ((0, 2), 4)}
SOLVE_ITERATIONS = 30
SOLVE_HALVINGS = 30
SOLVE_TOLERANCE = 1e-10


def exponents(count, degree):
    """Every monomial of count variables up to a total degree, as exponent tuples."""
    return list(_exponents(count, degree))


@functools.lru_cache(maxsize=None)
def _exponents(count, degree):
    found = [()]
    for _ in range(count):
        found = [powers + (power,) for powers in found for power in range(degree + 1)]
    return tuple(sorted((powers for powers in found if sum(powers) <= degree),
                        key=lambda powers: (sum(powers), powers[::-1])))


@dataclass(frozen=True)
class Box:
    low: tuple
    high: tuple

    def __post_init__(self):
        if len(self.low) != len(self.high) or not all(lo < hi for lo, hi in zip(self.low, self.high)):
            raise ExtractError(f"a span needs a low end below its high end, not {self.low} to {self.high}")

    @property
    def centre(self):
        return (np.array(self.high) + np.array(self.low)) / 2

    @property
    def half(self):
        return (np.array(self.high) - np.array(self.low)) / 2

    def coded(self, point):
        return (np.asarray(point, dtype=float) - self.centre) / self.half

    def contains(self, point, slack=1e-9):
        point = np.asarray(point, dtype=float)
        return bool(np.all(point >= np.array(self.low) - slack) and np.all(point <= np.array(self.high) + slack))


@dataclass
class Piece:
    """Polynomial surfaces of every figure over one box, in coded shifts."""
    box: Box
    coefficients: dict

    def evaluate(self, point):
        x = self.box.coded(point)
        result = []
        for figure in SURFACE_FIGURES:
            variables, degree = SURFACE_TERMS[figure]
            powers = exponents(len(variables), degree)
            result.append(_monomials(x[list(variables)].tolist(), powers) @ self.coefficients[figure])
        return np.array(result)

    def jacobian(self, point):
        """Derivatives of the figures by the shifts, in figure units per nm or mV."""
        x = self.box.coded(point)
        result = np.zeros((len(SURFACE_FIGURES), len(x)))
        for row, figure in enumerate(SURFACE_FIGURES):
            variables, degree = SURFACE_TERMS[figure]
            powers = exponents(len(variables), degree)
            local = x[list(variables)].tolist()
            for position, column in enumerate(variables):
                derivative = np.array([power[position] * _monomial(local, power, position) for power in powers])
                result[row, column] = derivative @ self.coefficients[figure] / self.box.half[column]
        return result


def _monomial(values, powers, lowered=None):
    total = 1.0
    for position, (value, power) in enumerate(zip(values, powers)):
        if position == lowered:
            power -= 1
        if power > 0:
            total *= value ** power
    return total


def _monomials(values, powers):
    return np.array([_monomial(values, power) for power in powers])


@dataclass
class Surface:
    """A forward surface in pieces along dl, split at a knot where the ring's frequency has a kink."""
    span: Box
    knot: float
    pieces: list

    def piece(self, point):
        if not self.span.contains(point):
            raise ExtractError("shifts " + _shifts_text(point) + " lie outside the surface's span "
                               + _shifts_text(self.span.low) + " to " + _shifts_text(self.span.high))
        return self.pieces[0] if point[0] < self.knot else self.pieces[-1]

    def evaluate(self, point):
        return self.piece(point).evaluate(point)

    def jacobian(self, point):
        return self.piece(point).jacobian(point)


def _shifts_text(point):
    return "(" + ", ".join(f"{value:.4g}" for value in point) + ")"


def piece_boxes(span, knot):
    if not span.low[0] < knot < span.high[0]:
        raise ExtractError(f"the knot at dl = {knot} nm lies outside the span's dl range")
    return [Box((span.low[0], *span.low[1:]), (knot, *span.high[1:])),
            Box((knot, *span.low[1:]), (span.high[0], *span.high[1:]))]


def surface_design(span, knot, levels=5):
    """Design points of both pieces, shifts in nm and mV.

    Each piece takes an orthogonal array of strength 2 on five levels, so that every pair of
    shifts sees a full 5 by 5 grid, which the quartic leakage surfaces need, and the 2 by 2 by 2
    cube at a quarter and three quarters of the box for the cubic terms of the frequency. The
    array's level of dl continues across the knot, so the two pieces share their dl = knot face,
    and a cube point that the array already holds is taken once.
    """
    points = []

    def add(point):
        point = tuple(round(float(value), 9) for value in point)
        if point not in points:
            points.append(point)

    for number, box in enumerate(piece_boxes(span, knot)):
        grid = [np.linspace(lo, hi, levels) for lo, hi in zip(box.low, box.high)]
        for i in range(levels):
            for j in range(levels):
                shift = i + number * (levels - 1)
                add((grid[0][i], grid[1][j], grid[2][(j + 2 * shift) % levels]))
        for corner in np.ndindex(2, 2, 2):
            add(tuple(lo + (hi - lo) * (0.25 + 0.5 * c) for lo, hi, c in zip(box.low, box.high, corner)))
    return points


def _face_constraint(powers):
    """Rows that equate the left piece at coded dl = +1 with the right piece at coded dl = -1, term by term
    in the other shifts, which both pieces code alike."""
    faces = sorted({power[1:] for power in powers})
    rows = np.zeros((len(faces), 2 * len(powers)))
    for k, power in enumerate(powers):
        face = faces.index(power[1:])
        rows[face, k] = 1.0
        rows[face, len(powers) + k] = -((-1.0) ** power[0])
    return rows


def _null_space(matrix):
    _, singular, rows = np.linalg.svd(matrix)
    rank = int(np.sum(singular > 1e-12 * singular[0]))
    return rows[rank:].T


def fit_surface(points, values, span, knot):
    """Least squares of each figure's polynomial on the design points of each piece.

    points: (n, 3) shifts; values: (n, 3) figures in SURFACE_FIGURES order. The two pieces
    are fitted together under the constraint that they agree on the knot's face, so the
    surface is continuous there; each piece must still have full rank on its own points.
    """
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.ndim != 2 or points.shape[1] != 3 or values.shape != points.shape:
        raise ExtractError(f"the surface needs three shifts and three figures a point, not {points.shape} and "
                           f"{values.shape}")
    for point in points:
        if not span.contains(point):
            raise ExtractError("design point " + _shifts_text(point) + " lies outside the span")
    boxes = piece_boxes(span, knot)
    inside = [np.array([box.contains(point) for point in points]) for box in boxes]
    coefficients = [{} for _ in boxes]
    for row, figure in enumerate(SURFACE_FIGURES):
        variables, degree = SURFACE_TERMS[figure]
        powers = exponents(len(variables), degree)
        designs = []
        for box, held in zip(boxes, inside):
            coded = np.array([box.coded(point) for point in points[held]])
            design = np.array([_monomials(x[list(variables)], powers) for x in coded]).reshape(len(coded), len(powers))
            rank = np.linalg.matrix_rank(design) if len(coded) else 0
            if rank < len(powers):
                raise ExtractError(f"surface of {figure} on dl {box.low[0]:g} to {box.high[0]:g} nm: the design has "
                                   f"rank {rank} for {len(powers)} terms")
            designs.append(design)
        joined = np.zeros((sum(len(design) for design in designs), 2 * len(powers)))
        joined[:len(designs[0]), :len(powers)] = designs[0]
        joined[len(designs[0]):, len(powers):] = designs[1]
        data = np.concatenate([values[held, row] for held in inside])
        null = _null_space(_face_constraint(powers))
        reduced, _, _ = solve(joined @ null, data)
        both = null @ reduced
        coefficients[0][figure], coefficients[1][figure] = both[:len(powers)], both[len(powers):]
    pieces = [Piece(box, found) for box, found in zip(boxes, coefficients)]
    return Surface(span, knot, pieces)


@dataclass
class Solution:
    shifts: np.ndarray
    iterations: int
    condition: float


def condition(model, point, span):
    """Condition number of the Jacobian with each shift scaled to its half span."""
    return float(np.linalg.cond(model.jacobian(point) * span.half))


def invert(model, target, span, start=None, iterations=SOLVE_ITERATIONS, halvings=SOLVE_HALVINGS,
           tolerance=SOLVE_TOLERANCE):
    """Shifts whose figures equal target, by Gauss-Newton damped by step halving.

    model has evaluate(point) and jacobian(point); the solve starts at the origin unless a
    start is given. A step is halved until the squared residual falls, at most halvings
    times, so halvings = 0 is the undamped method. A solve that has not converged within
    the count of iterations, or that leaves the span, is an error.
    """
    target = np.asarray(target, dtype=float)
    if target.shape != (3,) or not np.all(np.isfinite(target)):
        raise ExtractError(f"the inverse map needs three finite figures, not {target}")
    point = np.zeros(3) if start is None else np.asarray(start, dtype=float)
    residual = target - model.evaluate(point)
    for count in range(1, iterations + 1):
        jacobian = model.jacobian(point)
        try:
            step = np.linalg.solve(jacobian, residual)
        except np.linalg.LinAlgError:
            raise ExtractError("the Jacobian is singular at " + _shifts_text(point)) from None
        if np.max(np.abs(step / span.half)) < tolerance:
            return Solution(point, count, condition(model, point, span))
        scale = 1.0
        for _ in range(halvings + 1):
            trial = point + scale * step
            if span.contains(trial):
                trial_residual = target - model.evaluate(trial)
                if halvings == 0 or trial_residual @ trial_residual < residual @ residual:
                    break
            elif halvings == 0:
                raise ExtractError("the undamped solve left the span at " + _shifts_text(trial))
            scale /= 2
        else:
            raise ExtractError("no step from " + _shifts_text(point) + " lowers the residual")
        point, residual = trial, trial_residual
    raise ExtractError(f"the inverse map did not converge in {iterations} iterations: figures "
                       + _shifts_text(target) + ", last shifts " + _shifts_text(point)
                       + f", residual {np.max(np.abs(residual)):.3g}")
