import hashlib
import math

import numpy as np

from .study import PARAMETERS


def generator(seed, *names):
    """A generator that depends only on the study seed and the full name of the draw."""
    name = "/".join(str(part) for part in names)
    digest = hashlib.sha256(name.encode()).digest()
    words = [int.from_bytes(digest[i:i + 4], "little") for i in range(0, 16, 4)]
    return np.random.Generator(np.random.PCG64(np.random.SeedSequence([int(seed), *words])))


def standard_normal(seed, *names):
    return float(generator(seed, *names).standard_normal())


def scaled_position(index, count):
    if count < 2:
        return 0.0
    return 2.0 * index / (count - 1) - 1.0


def polynomial(terms, x, y, names):
    linear_x, linear_y, square_x, cross, square_y = (terms[name] for name in names)
    return linear_x * x + linear_y * y + square_x * x * x + cross * x * y + square_y * y * y


def pelgrom_sigma(avt_mv_um, w_um, l_um, m=1):
    """Local threshold sigma in mV of m parallel devices, each drawn W by L micrometres.

    The area is the whole device's, W L m, because one finger's area would give an
    instance of m fingers a sigma sqrt(m) times too large.
    """
    return avt_mv_um / math.sqrt(w_um * l_um * m)


def components(study, site):
    """The six components of each parameter at a site, device term aside."""
    u = scaled_position(site.die[0], study.dies[0])
    v = scaled_position(site.die[1], study.dies[1])
    s = scaled_position(site.tile[0], study.tiles[0])
    t = scaled_position(site.tile[1], study.tiles[1])
    wafer = f"wafer{site.wafer}"
    die = site.path.rsplit("/", 2)[0]
    result = {}
    for name in PARAMETERS:
        model = study.model[name]
        result[name] = {
            "W": (model["wafer_offset"][site.wafer - 1]
                  + model["wafer_sigma"] * standard_normal(study.seed, wafer, name, "W")),
            "A": polynomial(model["across"], u, v, ("u", "v", "uu", "uv", "vv")),
            "D": model["die_sigma"] * standard_normal(study.seed, die, name, "D"),
            "S": polynomial(model["within"], s, t, ("s", "t", "ss", "st", "tt")),
            "P": model["pattern"][site.pattern],
        }
    return result


def site_shifts(study, site):
    """Die- and site-level shifts: dl in nm, dvthn and dvthp in mV."""
    return {name: sum(parts.values()) for name, parts in components(study, site).items()}


def device_offsets(study, site, devices, sample=0, local=True, shifts=None):
    """Threshold offset in volts of each device, with its own Pelgrom draw when local is set.

    devices: iterable of inject.Device. shifts replaces the site's own die-level shifts.
    Returns {device.path: volts}.
    """
    shifts = shifts if shifts is not None else site_shifts(study, site)
    offsets = {}
    for device in devices:
        flavour = device.flavour
        base = shifts["dvthn"] if flavour.polarity == "n" else shifts["dvthp"]
        local_mv = 0.0
        if local:
            sigma = pelgrom_sigma(study.avt[flavour.key], device.w_um, device.l_um, device.m)
            local_mv = sigma * standard_normal(study.seed, site.path, f"sample{sample}", device.path, "E")
        offsets[device.path] = (base + local_mv) * 1e-3
    return offsets
