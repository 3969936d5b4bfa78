import re
import tomllib
from pathlib import Path

import pytest

from oblate_wafer import kit, spice

KIT = "sky130A"
STUDIES = Path(__file__).resolve().parents[1] / "oblate_wafer" / "studies"
FLAVOURS = ("nfet_01v8", "pfet_01v8", "pfet_01v8_hvt")
NUMBER = r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?"
GROUP = r"\((?:[^()]|\([^()]*\))*\)"


def kit_files():
    header = kit.header(KIT, "tt", 25, 1.8)
    return header, spice.model_files(header, ".")


def find_once(files, pattern):
    found = [match for path in files for match in pattern.finditer(path.read_text(errors="replace"))]
    assert len(found) == 1, f"{pattern.pattern} found {len(found)} times"
    return found[0]


def mismatch_term(model):
    return re.compile(rf"sw_mm_vth0_{model}\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(l\*w\*mult\)")


def depth(text, index):
    return text.count("(", 0, index) - text.count(")", 0, index)


def multiplier(header, card, model, w_um, l_um):
    """What the card multiplies its mismatch term by on the way into delvto."""
    delvto = re.search(r"^\+\s*delvto\s*=\s*\{(.*)\}\s*$", card, re.M).group(1)
    term = mismatch_term(model)

    # added after the geometry factor
    direct = term.search(delvto)
    if direct:
        assert depth(delvto, direct.start()) == 0
        return 1.0

    # inside swx_vth, which the whole factor multiplies
    swx = re.search(r"^\+\s*swx_vth\s*=\s*\{(.*)\}\s*$", card, re.M).group(1)
    assert term.search(swx)
    assert re.fullmatch(rf"swx_vth(?:\*{GROUP})+", delvto)
    return kit.knob_geometry_factor(header, model, w_um, l_um)


def kit_avt(w_um, l_um):
    """Pelgrom coefficient in mV um of each flavour, as the kit's cards give it at w by l."""
    header, files = kit_files()
    assert re.search(r"^\.param mismatch_factor=1$", header, re.M)
    result = {}
    for key in FLAVOURS:
        model = f"sky130_fd_pr__{key}"
        constant = find_once(files, re.compile(rf"^\+\s*sw_mm_vth0_{model}\s*=\s*({NUMBER})\s", re.M))
        card = find_once(files, re.compile(rf"^\.subckt\s+{model}\s.*?^\.ends", re.M | re.S))
        result[key] = float(constant.group(1)) * 1e3 * multiplier(header, card.group(0), model, w_um, l_um)
    return result


@pytest.mark.parametrize("name", ["ci", "within", "default"])
def test_study_avt_matches_kit(name):
    study = tomllib.loads((STUDIES / f"{name}.toml").read_text())
    derived = kit_avt(study["monitor"]["leak_w"], study["monitor"]["leak_l"])
    assert derived == pytest.approx({"nfet_01v8": 6.139, "pfet_01v8": 5.856, "pfet_01v8_hvt": 5.500}, rel=1e-4)
    for key in FLAVOURS:
        assert study["mismatch"][key] == pytest.approx(derived[key], rel=1e-3)


def test_nfet_avt_depends_on_geometry():
    # the nfet_01v8 card scales its mismatch term by the geometry factor, the pfet cards do not
    ring = kit_avt(0.65, 0.15)
    assert ring["nfet_01v8"] == pytest.approx(10.052, rel=1e-3)
    assert ring["pfet_01v8"] == pytest.approx(5.856, rel=1e-4)
