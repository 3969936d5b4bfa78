import re

import pytest

from oblate_wafer import inject, kit, spice

INVERTER = "sky130_fd_sc_hd__inv_2"
NOMINAL_LEFF = "1.26136e-07"


@pytest.fixture(scope="module")
def inverter():
    netlist = kit.cell_netlist("sky130A").read_text()
    return inject.rewrite(kit.subckt_text(netlist, INVERTER))


def printed(**figures):
    """Figures as ngspice prints them, read back through the runner's parser."""
    return spice.parse("\n".join(f"{name} = {text}" for name, text in figures.items()))


def test_inverter_rewrite(inverter):
    assert inverter.name == INVERTER
    assert inverter.rewritten == f"ow_{INVERTER}"
    assert inverter.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [device.path for device in inverter.devices] == ["x0", "x1", "x2", "x3"]
    assert [device.flavour.key for device in inverter.devices] == [
        "nfet_01v8", "pfet_01v8_hvt", "nfet_01v8", "pfet_01v8_hvt"]
    assert [device.w_um for device in inverter.devices] == [0.65, 1.0, 0.65, 1.0]
    assert {device.l_um for device in inverter.devices} == {0.15}
    assert {device.gate for device in inverter.devices} == {"A"}


def test_inverter_gate_sources(inverter):
    lines = inverter.text.splitlines()

    assert lines[0] == f".subckt ow_{INVERTER} A VGND VNB VPB VPWR Y dvt_x0=0 dvt_x1=0 dvt_x2=0 dvt_x3=0"
    assert "X0 Y ow_g_x0 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u" in lines
    assert "Vdvt_x0 ow_g_x0 A {-dvt_x0}" in lines
    assert "X1 VPWR ow_g_x1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u" in lines
    assert "Vdvt_x1 ow_g_x1 A {dvt_x1}" in lines
    assert "Vdvt_x2 ow_g_x2 A {-dvt_x2}" in lines
    assert "Vdvt_x3 ow_g_x3 A {dvt_x3}" in lines
    assert lines[-1] == f".ends ow_{INVERTER}"


def test_unknown_flavour_is_named():
    text = (".subckt lvt_inv A Y VGND VPWR\n"
            "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15\n"
            "X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n"
            ".ends\n")

    with pytest.raises(inject.InjectError, match="sky130_fd_pr__nfet_01v8_lvt"):
        inject.rewrite(text)


def test_bare_transistor_is_refused():
    with pytest.raises(inject.InjectError, match="bare device line M0"):
        inject.rewrite(".subckt bare d g s b\nM0 d g s b nch w=1 l=0.15\n.ends\n")


@pytest.mark.parametrize("text, value", [
    ("650000u", 0.65),
    ("1e+06u", 1.0),
    ("150000u", 0.15),
    ("2", 2.0),
    ("0.15", 0.15),
    ("3meg", 3e6),
    ("5n", 5e-9),
])
def test_spice_number(text, value):
    assert inject.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "1.2.3", "", "u5"])
def test_spice_number_garbled(text):
    with pytest.raises(inject.InjectError, match="not a SPICE number"):
        inject.spice_number(text)


def test_instance_line_and_probes(inverter):
    instance = inject.Instance("xinv", inverter, ["in", "0", "0", "vdd", "vdd", "out"],
                               {"x0": 0.02, "x1": -0.015, "x2": 0.001, "x3": 0.0})

    assert instance.line() == ("xinv in 0 0 vdd vdd out ow_sky130_fd_sc_hd__inv_2 dvt_x0=2.000000000e-02 "
                               "dvt_x1=-1.500000000e-02 dvt_x2=1.000000000e-03 dvt_x3=0.000000000e+00")
    lines, probes = inject.readback_probes([instance])
    assert probes == {"rb_leff_nfet_01v8": ("leff", None), "rb_vg_n": ("gate", -0.02),
                      "rb_leff_pfet_01v8_hvt": ("leff", None), "rb_vg_p": ("gate", -0.015)}
    assert "let rb_vg_n = v(xinv.ow_g_x0)-v(in)" in lines
    assert "let rb_leff_pfet_01v8_hvt = @m.xinv.x1.msky130_fd_pr__pfet_01v8_hvt[leff]" in lines
    assert lines[-1] == "print rb_leff_nfet_01v8 rb_vg_n rb_leff_pfet_01v8_hvt rb_vg_p"


def test_instance_net_count_is_checked(inverter):
    with pytest.raises(inject.InjectError, match="5 nets for 6 ports"):
        inject.Instance("xinv", inverter, ["in", "0", "0", "vdd", "vdd"], {}).line()


# check_readback: 1% of the offset plus 0.01 mV, so 0.21 mV at 20 mV; at the limit and just inside
GATE_LIMIT = [
    ("rb_vg_n", -0.02, "-2.021000e-02"),
    ("rb_vg_n", -0.02, "-1.979000e-02"),
    ("rb_vg_p", 0.02, "2.021000e-02"),
    ("rb_vg_p", 0.02, "1.979000e-02"),
    ("rb_vg_n", -0.02, "-2.020900e-02"),
    ("rb_vg_n", -0.02, "-1.979100e-02"),
    ("rb_vg_p", 0.02, "2.020900e-02"),
    ("rb_vg_p", 0.02, "1.979100e-02"),
]


@pytest.mark.parametrize("name, intended, text", GATE_LIMIT)
def test_gate_readback_at_or_inside_limit_passes(name, intended, text):
    inject.check_readback("deck", printed(**{name: text}), {}, {name: ("gate", intended)}, 0.0)


@pytest.mark.parametrize("name, intended, text", [
    ("rb_vg_n", -0.02, "-2.021100e-02"),
    ("rb_vg_n", -0.02, "-1.978900e-02"),
    ("rb_vg_p", 0.02, "2.021100e-02"),
    ("rb_vg_p", 0.02, "1.978900e-02"),
    ("rb_vg_n", -0.02, "2.000000e-02"),
])
def test_gate_readback_past_limit_fails(name, intended, text):
    with pytest.raises(inject.ReadbackError, match=f"deck: readback miss: {name} = "):
        inject.check_readback("deck", printed(**{name: text}), {}, {name: ("gate", intended)}, 0.0)


# intended 3 nm on a 126.136 nm nominal Leff: the limit is 0.04 nm
LEFF_PASS = [
    "1.29176e-07",
    "1.29096e-07",
    "1.291759e-07",
    "1.290961e-07",
]


@pytest.mark.parametrize("text", LEFF_PASS)
def test_leff_readback_within_limit_passes(text):
    name = "rb_leff_nfet_01v8"

    inject.check_readback("deck", printed(**{name: text}), printed(**{name: NOMINAL_LEFF}),
                          {name: ("leff", None)}, 3e-9)


@pytest.mark.parametrize("text", ["1.29177e-07", "1.29095e-07", NOMINAL_LEFF])
def test_leff_readback_past_limit_fails(text):
    name = "rb_leff_nfet_01v8"

    with pytest.raises(inject.ReadbackError, match=f"{name} moved .* nm, intended 3.0000 nm"):
        inject.check_readback("deck", printed(**{name: text}), printed(**{name: NOMINAL_LEFF}),
                              {name: ("leff", None)}, 3e-9)


def test_missing_readback_figure_fails():
    probes = {"rb_vg_n": ("gate", -0.02), "rb_leff_nfet_01v8": ("leff", None)}

    with pytest.raises(inject.ReadbackError, match="rb_vg_n not printed"):
        inject.check_readback("deck", printed(rb_leff_nfet_01v8="1.29136e-07"),
                              printed(rb_leff_nfet_01v8=NOMINAL_LEFF), probes, 3e-9)
    with pytest.raises(inject.ReadbackError, match="rb_leff_nfet_01v8 not printed by the nominal deck"):
        inject.check_readback("deck", printed(rb_vg_n="-2.000000e-02", rb_leff_nfet_01v8="1.29136e-07"),
                              {}, probes, 3e-9)


POLYCD = re.compile(r"^\.param sw_polycd = \{(.*) \+ (\S+)\} (\+ .*)$")


@pytest.mark.parametrize("corner, own", [("tt", "0.0+corner_factor*0.0"), ("ss", "0.0+corner_factor*5.5e-09")])
@pytest.mark.parametrize("dl_nm, half_m", [(3.0, 1.5e-9), (-4.0, -2e-9)])
def test_polycd_line(corner, own, dl_nm, half_m):
    header = kit.header("sky130A", corner, 25, 1.8)

    match = POLYCD.match(inject.polycd_line(header, dl_nm))
    assert match, inject.polycd_line(header, dl_nm)
    assert match.group(1) == own
    assert float(match.group(2)) == pytest.approx(half_m, rel=1e-9, abs=0)
    assert match.group(3) == "+ process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)"


# lint readback of the latch cards
LATCH = "rb_lint_special_nfet_latch"
NOMINAL_LINT = "1.7325e-08"


def showmod(figure, value, parameter="lint"):
    """A showmod listing after the deck's marker line, as ngspice prints it for a BSIM3 card."""
    return (f"ow_showmod {figure} {parameter}\n"
            " BSIM3 models (Berkeley Short Channel IGFET Model Version-3)\n"
            "      model                   m.xa.x0.msky130_fd_pr__special_nfet_latch\n"
            "\n"
            f"       {parameter}               {value}\n")


def check_lint(text, dl_m):
    inject.check_readback("deck", spice.parse(showmod(LATCH, text)), spice.parse(showmod(LATCH, NOMINAL_LINT)),
                          {LATCH: ("lint", None)}, dl_m)


def test_latch_flavours_read_back_lint():
    readbacks = {flavour.key: flavour.readback for flavour in inject.FLAVOURS.values()}

    assert readbacks == {"nfet_01v8": "leff", "pfet_01v8": "leff", "pfet_01v8_hvt": "leff",
                         "special_nfet_01v8": "leff", "special_nfet_latch": "lint", "special_pfet_latch": "lint"}


def test_leff_shift_of_lint_is_minus_twice_the_change():
    assert inject.leff_shift("lint", 1.5825e-08, 1.7325e-08) == pytest.approx(3e-9, rel=1e-9, abs=0)
    assert inject.leff_shift("lint", 2e-9, 0.0) == pytest.approx(-4e-9, rel=1e-12, abs=0)
    assert inject.leff_shift("leff", 1.29136e-07, 1.26136e-07) == pytest.approx(3e-9, rel=1e-9)


def test_leff_shift_of_unknown_kind():
    with pytest.raises(inject.InjectError, match="no length readback of kind vth0"):
        inject.leff_shift("vth0", 0.0, 0.0)


# lint falls by dl/2; the limit on the shift is 0.04 nm at 3 nm and 0.05 nm at -4 nm
LINT_PASS = [
    ("1.5825e-08", 3e-9),
    ("1.5805e-08", 3e-9),
    ("1.5845e-08", 3e-9),
    ("1.9325e-08", -4e-9),
    ("1.935e-08", -4e-9),
    ("1.93e-08", -4e-9),
]


@pytest.mark.parametrize("text, dl_m", LINT_PASS)
def test_lint_readback_within_limit_passes(text, dl_m):
    check_lint(text, dl_m)


@pytest.mark.parametrize("text, dl_m, moved", [
    ("1.58049e-08", 3e-9, "3.0402"),
    ("1.58451e-08", 3e-9, "2.9598"),
    ("1.93501e-08", -4e-9, "-4.0502"),
    ("1.92999e-08", -4e-9, "-3.9498"),
    ("1.8825e-08", 3e-9, "-3.0000"),
    (NOMINAL_LINT, 3e-9, "-?0.0000"),
])
def test_lint_readback_past_limit_fails(text, dl_m, moved):
    intended = f"{dl_m * 1e9:.4f}"

    with pytest.raises(inject.ReadbackError, match=f"deck: readback miss: {LATCH} moved Leff {moved} nm, "
                                                   f"intended {intended} nm"):
        check_lint(text, dl_m)


def test_lint_not_printed_fails():
    # the marker was echoed, but showmod printed nothing after it
    with pytest.raises(inject.ReadbackError, match=f"{LATCH} not printed$"):
        inject.check_readback("deck", spice.parse(f"ow_showmod {LATCH} lint\n"),
                              spice.parse(showmod(LATCH, NOMINAL_LINT)), {LATCH: ("lint", None)}, 3e-9)


def test_parse_reads_showmod_after_its_marker():
    output = "rb_vg_n = -2.000000e-02\n" + showmod(LATCH, "1.5825e-08") + showmod(
        "rb_lint_special_pfet_latch", "-1.2e-9")

    assert spice.parse(output) == {"rb_vg_n": -0.02, LATCH: 1.5825e-08, "rb_lint_special_pfet_latch": -1.2e-9}


def test_parse_ignores_lint_without_marker():
    listing = showmod(LATCH, "1.5825e-08").split("\n", 1)[1]

    assert spice.parse(listing) == {}
    assert spice.parse("       lint               1.5e-08\n") == {}


def test_parse_takes_only_the_marked_parameter_once():
    listing = showmod(LATCH, "1.5825e-08").replace("\n\n", "\n\n       toxe               4.148e-09\n")
    assert spice.parse(listing) == {LATCH: 1.5825e-08}

    output = showmod(LATCH, "1.5825e-08", parameter="toxe") + "       lint               1.5e-08\n"
    assert spice.parse(output) == {LATCH: 1.5825e-08}

    repeated = showmod(LATCH, "1.5825e-08") + "       lint               9e-09\n"
    assert spice.parse(repeated) == {LATCH: 1.5825e-08}
