import math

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
