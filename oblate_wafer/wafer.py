import math
from dataclasses import dataclass

import numpy as np

from .extract import DIE_COLUMN
from .study import Site, StudyError
from .variation import scaled_position

ACROSS_TERMS = ("u", "v", "uu", "uv", "vv")
WITHIN_TERMS = ("s", "t", "ss", "st", "tt")
LEAST_TILE_POSITIONS = 6


class RankError(StudyError):
    pass


@dataclass(frozen=True)
class Die:
    wafer: int
    index: tuple

    @property
    def name(self):
        return f"wafer{self.wafer}/die{self.index[0]:02d}_{self.index[1]:02d}"


def die_kept(index, count, radius):
    """A die is kept when all four of its corners lie inside the usable radius."""
    centre_x, centre_y = count[0] / 2, count[1] / 2
    corners = [(index[0] + dx - centre_x, index[1] + dy - centre_y) for dx in (0, 1) for dy in (0, 1)]
    return all(math.hypot(x, y) <= radius + 1e-9 for x, y in corners)


def die_grid(study):
    """Indices of the dies kept on every wafer of the study, in row order."""
    count, radius = study.dies, study.radius
    return [(i, j) for i in range(count[0]) for j in range(count[1]) if die_kept((i, j), count, radius)]


def die_position(study, index):
    return scaled_position(index[0], study.dies[0]), scaled_position(index[1], study.dies[1])


def tile_position(study, index):
    return scaled_position(index[0], study.tiles[0]), scaled_position(index[1], study.tiles[1])


def tiles(study):
    return [(i, j) for i in range(study.tiles[0]) for j in range(study.tiles[1])]


def rotation_step(count):
    """A stride near the golden section of the tile count and prime to it, so a walk visits every tile."""
    step = max(1, round(count * 0.381966))
    while math.gcd(step, count) != 1:
        step += 1
    return step


def rotating_tiles(study, count, per_die):
    """Tile subsets for count dies in turn, each of per_die tiles, walking the tile grid."""
    grid = tiles(study)
    if per_die > len(grid):
        raise StudyError(f"{per_die} tiles a die on a grid of {len(grid)} tiles")
    step = rotation_step(len(grid))
    return [[grid[((k * per_die + j) * step) % len(grid)] for j in range(per_die)] for k in range(count)]


def edge_weighted(candidates, count, power):
    """Systematic sampling with probability proportional to radius**power.

    candidates: (key, u, v) tuples. Dies are ordered by radius, then angle, then key, so the
    choice does not depend on the order they are given in and spreads round each ring.
    """
    if count < 1:
        raise StudyError("the edge-weighted plan needs at least one die")
    ordered = sorted(candidates, key=lambda item: (round(math.hypot(item[1], item[2]), 9),
                                                   round(math.atan2(item[2], item[1]), 9), item[0]))
    weights = np.array([math.hypot(u, v) ** power for _, u, v in ordered])
    total = weights.sum()
    if count > len(ordered) or not total > 0:
        raise StudyError(f"the edge-weighted plan asks for {count} dies of {len(ordered)}")
    if weights.max() * count / total > 1 + 1e-12:
        raise StudyError(f"the edge-weighted plan asks for {count} dies, more than weights of radius to the "
                         f"power {power} allow without taking a die twice")
    edges = np.concatenate([[0.0], np.cumsum(weights)])
    points = (np.arange(count) + 0.5) * total / count
    picked = np.searchsorted(edges, points, side="right") - 1
    return [ordered[k][0] for k in picked]


def plan_dies(study, name):
    """The dies of a plan in plan order (wafer, then row order)."""
    if name not in study.plans:
        known = ", ".join(sorted(study.plans)) or "none"
        raise StudyError(f"study {study.name} has no plan {name} (its plans: {known})")
    plan = study.plans[name]
    grid = die_grid(study)
    if name == "checkerboard":
        chosen = [index for index in grid if (index[0] + index[1]) % 2 == 0]
    elif name == "edge":
        candidates = [(index, *die_position(study, index)) for index in grid]
        chosen = sorted(edge_weighted(candidates, plan["dies"], plan["power"]))
    else:
        chosen = [tuple(index) for index in plan["dies"]]
        for index in chosen:
            if index not in grid:
                raise StudyError(f"plan {name}: die {list(index)} is not on the wafer")
    return [Die(wafer, index) for wafer in plan["wafers"] for index in chosen]


def plan_sites(study, name):
    """Every site of a plan: (wafer, die, tile, pattern), named after its path."""
    dies = plan_dies(study, name)
    plan = study.plans[name]
    if name == "exhaustive":
        subsets = [tiles(study)] * len(dies)
    else:
        subsets = rotating_tiles(study, len(dies), plan["tiles"])
    sites = []
    for die, subset in zip(dies, subsets):
        for tile in subset:
            for pattern in plan["patterns"]:
                site = Site("", die.wafer, die.index, tile, pattern)
                sites.append(Site(site.path.replace("/", "_"), die.wafer, die.index, tile, pattern))
    return sites


def across_design(study, dies):
    """One column a wafer for its offset, then u, v, u², uv, v²; no constant."""
    wafers = sorted({die.wafer for die in dies})
    rows = []
    for die in dies:
        u, v = die_position(study, die.index)
        rows.append([1.0 if die.wafer == wafer else 0.0 for wafer in wafers] + [u, v, u * u, u * v, v * v])
    return np.array(rows), [f"W{wafer}" for wafer in wafers] + list(ACROSS_TERMS)


def site_design(study, name, sites, dies):
    """One column a die for its own level, one a pattern other than P1, and s, t, s², st, t²
    of the tile where the plan fits the within-die quadratic."""
    order = {(die.wafer, die.index): k for k, die in enumerate(dies)}
    patterns = sorted({site.pattern for site in sites} - {"P1"})
    terms = WITHIN_TERMS if "within" in plan_fits(name) else ()
    rows = []
    for site in sites:
        row = [0.0] * len(dies)
        row[order[(site.wafer, site.die)]] = 1.0
        row += [1.0 if site.pattern == pattern else 0.0 for pattern in patterns]
        if terms:
            s, t = tile_position(study, site.tile)
            row += [s, t, s * s, s * t, t * t]
        rows.append(row)
    names = [f"{DIE_COLUMN}{die.name}" for die in dies] + patterns + list(terms)
    return np.array(rows), names


def check_rank(design, plan, fit):
    """Refuse a fit whose design matrix has a rank below its number of terms."""
    matrix, names = design
    rank = int(np.linalg.matrix_rank(matrix)) if matrix.size else 0
    if rank < len(names):
        raise RankError(f"plan {plan}: the {fit} fit has rank {rank} for {len(names)} terms "
                        f"({', '.join(names[-8:])}); it is refused")
    return rank


def plan_fits(name):
    return ("within",) if name == "exhaustive" else ("across", "tiles")


@dataclass
class Plan:
    name: str
    sites: list
    dies: list
    within: tuple
    across: tuple


def plan(study, name):
    """A plan's sites and dies with the designs of its fits, each checked for full rank."""
    sites = plan_sites(study, name)
    least, most = study.samples
    if not least <= len(sites) <= most:
        raise StudyError(f"plan {name} of study {study.name} has {len(sites)} samples; "
                         f"the study allows {least} to {most}")
    dies = plan_dies(study, name)
    within = site_design(study, name, sites, dies)
    check_rank(within, name, "within-die" if "within" in plan_fits(name) else "site")
    across = None
    if "across" in plan_fits(name):
        across = across_design(study, dies)
        check_rank(across, name, "across-wafer")
    if "tiles" in plan_fits(name):
        positions = sorted({site.tile for site in sites})
        if len(positions) < LEAST_TILE_POSITIONS:
            raise RankError(f"plan {name}: the within-die fit sees {len(positions)} tile positions, "
                            f"fewer than its {LEAST_TILE_POSITIONS} terms; it is refused")
        rows = [[1.0, s, t, s * s, s * t, t * t] for s, t in (tile_position(study, tile) for tile in positions)]
        check_rank((np.array(rows), ["1", *WITHIN_TERMS]), name, "within-die")
    return Plan(name, sites, dies, within, across)


def die_map(study, marked=(), number=1):
    """The wafer as text, one character a die: '#' marked, '.' kept, ' ' off the wafer.

    Rows run from the top (largest j) down, so u grows to the right and v upwards.
    """
    grid = set(die_grid(study))
    lines = []
    for j in reversed(range(study.dies[1])):
        row = []
        for i in range(study.dies[0]):
            if (i, j) not in grid:
                row.append(" ")
            elif Die(number, (i, j)) in marked:
                row.append("#")
            else:
                row.append(".")
        lines.append(" ".join(row).rstrip())
    return "\n".join(lines)
