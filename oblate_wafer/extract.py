import math

import numpy as np


class ExtractError(ValueError):
    pass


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
