import math

import pytest

from oblate_wafer import kit
from oblate_wafer.mismatch import MismatchError, NoTermError, kit_avt

SPECIAL_GEOMETRIES = [
    ("special_nfet_01v8", 0.36, 0.15),
    ("special_nfet_latch", 0.21, 0.08),
    ("special_nfet_latch", 0.21, 0.15),
    ("special_pfet_latch", 0.14, 0.15),
]

GOOD_CARD = """\
.option scale=1.0u
.param sw_mm_vth0_sky130_fd_pr__nfet_01v8 = {constant}
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1
+ swx_vth = {{sw_vth0_sky130_fd_pr__nfet_01v8+{term}}}
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {{l}} w = {{w}}
+ delvto = {{swx_vth*(0.008*8/l+0.992)}}
.ends sky130_fd_pr__nfet_01v8
"""
TERM = "sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"


@pytest.fixture(scope="module")
def header():
    return kit.header("sky130A", "tt", 25, 1.8)


def fake_header(tmp_path, card):
    path = tmp_path / "fake_models.spice"
    path.write_text(card)
    return f"* fake\n.param MC_MM_SWITCH=0\n.param mismatch_factor=1\n.include {path}\n"


@pytest.mark.parametrize("flavour, figure", [("nfet_01v8", 6.139), ("pfet_01v8", 5.856), ("pfet_01v8_hvt", 5.500)])
def test_monitor_flavours_match_test_avt(header, flavour, figure):
    assert kit_avt(header, flavour, 2.0, 0.15) == pytest.approx(figure, rel=1e-4)


def test_nfet_ring_geometry(header):
    assert kit_avt(header, "nfet_01v8", 0.65, 0.15) == pytest.approx(10.052, rel=1e-4)


@pytest.mark.parametrize("flavour, w_um, l_um", SPECIAL_GEOMETRIES)
def test_special_flavours_positive(header, flavour, w_um, l_um):
    avt = kit_avt(header, flavour, w_um, l_um)
    assert math.isfinite(avt) and avt > 0.0


def test_special_flavours_by_hand(header):
    # vth0 = {... + MC_MM_SWITCH*AGAUSS(0,1.0,1)*(<model>__vth0_slope/sqrt(l*w*mult))} in the bin
    # that takes W by L, with l and w in um (scale=1.0u), so A_VT is the slope times 1e3:
    #   sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice  vth0_slope = 3.356e-03 (bin 1 of __tt.pm3)
    #   sky130_fd_pr__special_nfet_latch__mismatch.corner.spice vth0_slope = 5.289e-03 (bin 0 of .pm3)
    #   sky130_fd_pr__special_pfet_latch__mismatch.corner.spice vth0_slope = 5.567e-03 (bin 0 of .pm3)
    assert kit_avt(header, "special_nfet_01v8", 0.36, 0.15) == pytest.approx(3.356, rel=1e-9)
    assert kit_avt(header, "special_nfet_latch", 0.21, 0.08) == pytest.approx(5.289, rel=1e-9)
    assert kit_avt(header, "special_pfet_latch", 0.14, 0.15) == pytest.approx(5.567, rel=1e-9)


def test_pfet_latch_short_bin_has_no_term(header):
    # bin 1 of sky130_fd_pr__special_pfet_latch.pm3.spice (L 0.0245 to 0.0805 um) has a plain vth0
    with pytest.raises(NoTermError, match="special_pfet_latch.*no threshold mismatch term"):
        kit_avt(header, "special_pfet_latch", 0.14, 0.08)


def test_fake_card_reads(tmp_path):
    text = fake_header(tmp_path, GOOD_CARD.format(constant="3.356e-03", term=TERM))
    assert kit_avt(text, "nfet_01v8", 1.0, 0.15) == pytest.approx(3.356 * (0.064 / 0.15 + 0.992))


def test_garbled_constant(tmp_path):
    text = fake_header(tmp_path, GOOD_CARD.format(constant="3.3x6e-03", term=TERM))
    with pytest.raises(MismatchError, match="nfet_01v8.*not a number"):
        kit_avt(text, "nfet_01v8", 1.0, 0.15)


def test_card_without_term(tmp_path):
    text = fake_header(tmp_path, GOOD_CARD.format(constant="3.356e-03", term="sw_vth0_sky130_fd_pr__nfet_01v8_mc"))
    with pytest.raises(MismatchError, match="nfet_01v8.*no threshold mismatch term"):
        kit_avt(text, "nfet_01v8", 1.0, 0.15)


def test_term_twice(tmp_path):
    text = fake_header(tmp_path, GOOD_CARD.format(constant="3.356e-03", term=f"{TERM}+{TERM}"))
    with pytest.raises(MismatchError, match="2 threshold mismatch terms"):
        kit_avt(text, "nfet_01v8", 1.0, 0.15)


def test_missing_model_file(tmp_path):
    text = f".param mismatch_factor=1\n.include {tmp_path / 'absent.spice'}\n"
    with pytest.raises(MismatchError, match="nfet_01v8"):
        kit_avt(text, "nfet_01v8", 1.0, 0.15)


def test_flavour_the_kit_lacks(header):
    with pytest.raises(MismatchError, match="nokit_fet"):
        kit_avt(header, "nokit_fet", 1.0, 0.15)
