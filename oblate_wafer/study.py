import math
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path


class StudyError(ValueError):
    pass


PARAMETERS = ("dl", "dvthn", "dvthp")
UNITS = {"dl": "nm", "dvthn": "mV", "dvthp": "mV"}
FLAVOUR_KEYS = ("nfet_01v8", "pfet_01v8", "pfet_01v8_hvt")

# allowed keys of every table; a nested dict is a table, a set lists the leaf keys
SCHEMA = {
    "study": {"name", "seed", "corner", "kit", "vdd", "temp", "samples"},
    "grid": {"dies", "tiles", "radius", "wafers"},
    "monitor": {"stages", "replicas", "settle_periods", "periods", "tstop_ns", "step_ps",
                "leak_w", "leak_l"},
    "mismatch": set(FLAVOUR_KEYS) | {"scale"},
    "model": {name: {"wafer_offset", "wafer_sigma", "across", "die_sigma", "within", "pattern"}
              for name in PARAMETERS},
    "site": {"name", "wafer", "die", "tile", "pattern"},
    "benches": {"fast_site", "slow_site", "mismatch_site", "mismatch_samples", "readback_dl_nm",
                "readback_dvth_mv", "jacobian_dl_nm", "jacobian_dvth_mv"},
    "odds": {"seeds"},
    "surface": {"dl", "dvthn", "dvthp", "knot", "margin", "roundtrip"},
}
# tables that a study may leave out
OPTIONAL = {"predict": {"plan", "positions"}}
PLAN_KEYS = {"checkerboard": {"wafers", "tiles", "patterns"},
             "edge": {"wafers", "dies", "tiles", "patterns", "power"},
             "exhaustive": {"wafers", "dies", "patterns"}}
LEAST_ODDS_SEEDS = 1000
LEAST_ROUNDTRIP = 10
POLYNOMIAL_KEYS = {"across": ("u", "v", "uu", "uv", "vv"), "within": ("s", "t", "ss", "st", "tt")}


@dataclass(frozen=True)
class Site:
    name: str
    wafer: int
    die: tuple
    tile: tuple
    pattern: str

    @property
    def path(self):
        return (f"wafer{self.wafer}/die{self.die[0]:02d}_{self.die[1]:02d}"
                f"/tile{self.tile[0]:02d}_{self.tile[1]:02d}/{self.pattern}")


def _check_keys(table, allowed, where):
    for key in table:
        if key not in allowed:
            raise StudyError(f"unknown key '{where}{key}' in study file")


def _whole(value, key, least=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise StudyError(f"{key} must be a whole number, at least {least}")
    return value


def _number(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{key} must be a finite number")
    return float(value)


def _pair(value, key):
    if not isinstance(value, list) or len(value) != 2:
        raise StudyError(f"{key} must hold two whole numbers")
    return tuple(_whole(item, key) for item in value)


def _span(value, key):
    if not isinstance(value, list) or len(value) != 2:
        raise StudyError(f"{key} must give the low and the high end of the span")
    low, high = (_number(item, key) for item in value)
    if not low < high:
        raise StudyError(f"{key} must give the low end first, below the high end")
    return low, high


def _surface(table):
    given = [name for name in PARAMETERS if name in table]
    if given and len(given) != len(PARAMETERS):
        raise StudyError(f"surface gives the span of {', '.join(given)} only; give all of "
                         f"{', '.join(PARAMETERS)} or none, and the span is derived from the sites")
    spans = {name: _span(table[name], f"surface.{name}") for name in PARAMETERS} if given else None
    knot = _number(table["knot"], "surface.knot")
    if spans is not None and not spans["dl"][0] < knot < spans["dl"][1]:
        raise StudyError("surface.knot must lie inside the dl span")
    margin = table["margin"]
    if not isinstance(margin, list) or len(margin) != len(PARAMETERS):
        raise StudyError("surface.margin must give one margin a shift, in nm and mV")
    margin = tuple(_number(item, "surface.margin") for item in margin)
    if any(item < 0 for item in margin):
        raise StudyError("surface.margin must not be negative")
    roundtrip = _whole(table["roundtrip"], "surface.roundtrip", LEAST_ROUNDTRIP)
    return {"spans": spans, "knot": knot, "margin": margin, "roundtrip": roundtrip}


def _check_plans(plans, wafers, patterns):
    if not isinstance(plans, dict) or not plans:
        raise StudyError("[plan] must be a table of at least one plan")
    for name, plan in plans.items():
        if name not in PLAN_KEYS:
            raise StudyError(f"unknown plan '{name}' in study file (plans: {', '.join(PLAN_KEYS)})")
        if not isinstance(plan, dict):
            raise StudyError(f"[plan.{name}] must be a table")
        _check_keys(plan, PLAN_KEYS[name], f"plan.{name}.")
        for key in PLAN_KEYS[name]:
            if key not in plan:
                raise StudyError(f"study file has no plan.{name}.{key}")
        if (not isinstance(plan["wafers"], list) or not plan["wafers"]
                or any(isinstance(w, bool) or not isinstance(w, int) or not 1 <= w <= wafers for w in plan["wafers"])
                or len(set(plan["wafers"])) != len(plan["wafers"])):
            raise StudyError(f"plan.{name}.wafers must list wafers from 1 to {wafers}")
        if (not isinstance(plan["patterns"], list) or not plan["patterns"]
                or any(pattern not in patterns for pattern in plan["patterns"])):
            raise StudyError(f"plan.{name}.patterns must list patterns of the model ({', '.join(patterns)})")
        if "tiles" in plan:
            _whole(plan["tiles"], f"plan.{name}.tiles")
        if name == "edge":
            _whole(plan["dies"], "plan.edge.dies")
            if not _number(plan["power"], "plan.edge.power") > 0:
                raise StudyError("plan.edge.power must be positive, so that weight grows with radius")
        if name == "exhaustive":
            if not isinstance(plan["dies"], list) or not plan["dies"]:
                raise StudyError("plan.exhaustive.dies must list dies as [i, j] pairs")
            seen = set()
            for index in plan["dies"]:
                die = _pair(index, "plan.exhaustive.dies")
                if die in seen:
                    raise StudyError(f"plan.exhaustive.dies lists die {list(die)} twice")
                seen.add(die)


def _check(data):
    if "plan" not in data:
        raise StudyError("study file has no [plan] table")
    _check_keys({key: value for key, value in data.items() if key != "plan"}, {**SCHEMA, **OPTIONAL}, "")
    for section, allowed in OPTIONAL.items():
        if section in data:
            if not isinstance(data[section], dict):
                raise StudyError(f"[{section}] must be a table")
            _check_keys(data[section], allowed, f"{section}.")
    for section, allowed in SCHEMA.items():
        if section not in data:
            raise StudyError(f"study file has no [{section}] table")
        value = data[section]
        if section == "site":
            if not isinstance(value, list) or not value:
                raise StudyError("study file needs at least one [[site]]")
            for index, site in enumerate(value):
                _check_keys(site, allowed, f"site[{index}].")
            continue
        if not isinstance(value, dict):
            raise StudyError(f"[{section}] must be a table")
        _check_keys(value, allowed, f"{section}.")
        if section == "model":
            for name, keys in allowed.items():
                if name not in value:
                    raise StudyError(f"study file has no [model.{name}] table")
                if not isinstance(value[name], dict):
                    raise StudyError(f"[model.{name}] must be a table")
                _check_keys(value[name], keys, f"model.{name}.")
                for key in keys:
                    if key not in value[name]:
                        raise StudyError(f"study file has no model.{name}.{key}")
                if not isinstance(value[name]["pattern"], dict):
                    raise StudyError(f"model.{name}.pattern must be a table")
                for poly, terms in POLYNOMIAL_KEYS.items():
                    if not isinstance(value[name][poly], dict):
                        raise StudyError(f"model.{name}.{poly} must be a table")
                    _check_keys(value[name][poly], set(terms), f"model.{name}.{poly}.")
                    for term in terms:
                        if term not in value[name][poly]:
                            raise StudyError(f"study file has no model.{name}.{poly}.{term}")
        else:
            # the surface's span may be left to be derived from the sites
            optional = set(PARAMETERS) if section == "surface" else set()
            for key in allowed - optional:
                if key not in value:
                    raise StudyError(f"study file has no {section}.{key}")
    wafers = _whole(data["grid"]["wafers"], "grid.wafers")
    for name in PARAMETERS:
        offsets = data["model"][name]["wafer_offset"]
        if not isinstance(offsets, list) or len(offsets) != wafers:
            raise StudyError(f"model.{name}.wafer_offset must list one offset for each of the {wafers} wafers")
    patterns = [pattern for pattern in data["model"]["dl"]["pattern"]
                if all(pattern in data["model"][name]["pattern"] for name in PARAMETERS)]
    _check_plans(data["plan"], wafers, patterns)


class Study:
    def __init__(self, data, source="<study>"):
        _check(data)
        self.source = source
        self.data = data
        self.name = data["study"]["name"]
        self.seed = int(data["study"]["seed"])
        self.corner = data["study"]["corner"]
        self.kit = data["study"]["kit"]
        self.vdd = float(data["study"]["vdd"])
        self.temp = float(data["study"]["temp"])
        self.dies = _pair(data["grid"]["dies"], "grid.dies")
        self.tiles = _pair(data["grid"]["tiles"], "grid.tiles")
        self.radius = _number(data["grid"]["radius"], "grid.radius")
        if not self.radius > 0:
            raise StudyError("grid.radius must be positive")
        self.wafers = data["grid"]["wafers"]
        self.plans = data["plan"]
        self.odds_seeds = _whole(data["odds"]["seeds"], "odds.seeds")
        self.samples = _pair(data["study"]["samples"], "study.samples")
        if self.samples[0] > self.samples[1]:
            raise StudyError("study.samples must give the least and the most samples of a plan, [least, most]")
        if self.odds_seeds < LEAST_ODDS_SEEDS:
            raise StudyError(f"odds.seeds is {self.odds_seeds}; the odds study needs at least {LEAST_ODDS_SEEDS}")
        self.monitor = dict(data["monitor"])
        self.avt_scale = _number(data["mismatch"]["scale"], "mismatch.scale")
        if not 0 < self.avt_scale <= 1:
            raise StudyError("mismatch.scale must lie above 0 and at most 1")
        self.avt = {key: float(data["mismatch"][key]) * self.avt_scale for key in FLAVOUR_KEYS}
        self.model = data["model"]
        self.benches = dict(data["benches"])
        self.surface = _surface(data["surface"])
        if self.monitor["stages"] % 2 == 0 or self.monitor["stages"] < 3:
            raise StudyError("monitor.stages must be odd and at least 3")
        if self.monitor["replicas"] < 2:
            raise StudyError("monitor.replicas must be at least 2")
        for name in PARAMETERS:
            pattern = self.model[name]["pattern"]
            if pattern.get("P1") != 0:
                raise StudyError(f"model.{name}.pattern.P1 is the reference pattern and must be 0")
            for key in ("die_sigma", "wafer_sigma"):
                if self.model[name][key] < 0:
                    raise StudyError(f"model.{name}.{key} must not be negative")
        self.sites = {}
        for entry in data["site"]:
            site = Site(entry["name"], int(entry["wafer"]), tuple(entry["die"]),
                        tuple(entry["tile"]), entry["pattern"])
            for key in ("die", "tile"):
                if len(getattr(site, key)) != 2:
                    raise StudyError(f"site {site.name}: {key} must hold two indices")
            for index, count in zip(site.die, self.dies):
                if not 0 <= index < count:
                    raise StudyError(f"site {site.name}: die {site.die} is off the {self.dies} grid")
            if not 1 <= site.wafer <= self.wafers:
                raise StudyError(f"site {site.name}: wafer {site.wafer} is not one of the study's {self.wafers}")
            from .wafer import die_kept
            if not die_kept(site.die, self.dies, self.radius):
                raise StudyError(f"site {site.name}: die {site.die} is not wholly inside the usable radius")
            for index, count in zip(site.tile, self.tiles):
                if not 0 <= index < count:
                    raise StudyError(f"site {site.name}: tile {site.tile} is off the {self.tiles} grid")
            for name in PARAMETERS:
                if site.pattern not in self.model[name]["pattern"]:
                    raise StudyError(f"site {site.name}: pattern {site.pattern} has no model.{name} offset")
            if site.name in self.sites:
                raise StudyError(f"site {site.name} is listed twice")
            self.sites[site.name] = site
        for key in ("fast_site", "slow_site", "mismatch_site"):
            if self.benches[key] not in self.sites:
                raise StudyError(f"benches.{key} names no site: {self.benches[key]}")

    def site(self, name):
        if name not in self.sites:
            raise StudyError(f"study {self.name} has no site {name}")
        return self.sites[name]


def loads(text, source="<study>"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{source}: not a readable study file: {error}") from None
    try:
        return Study(data, source)
    except StudyError as error:
        raise StudyError(f"{source}: {error}") from None


EMBEDDED = ("default", "ci", "within")


def load(path=None):
    if path is None:
        return loads(resources.files("oblate_wafer.studies").joinpath("default.toml").read_text(),
                     "default study")
    if str(path) in EMBEDDED:
        return loads(resources.files("oblate_wafer.studies").joinpath(f"{path}.toml").read_text(),
                     f"{path} study")
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"study file {path} does not exist")
    return loads(path.read_text(), str(path))
