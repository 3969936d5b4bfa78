import functools
import re
import subprocess

import pytest

from oblate_wafer import globalmodels, kit, spice

KIT = "sky130A"
MACRO = kit.kit_root(KIT) / "libs.ref/sky130_sram_macros/spice/sky130_sram_1kbyte_1rw1r_32x256_8.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
SPECIAL_NFET = "sky130_fd_pr__special_nfet_01v8"
LATCHES = ("sky130_fd_pr__special_nfet_latch", "sky130_fd_pr__special_pfet_latch")
FIGURE = re.compile(r"^(\S+) = ([-+]?\d\S*)\s*$", re.M)
SHOWMOD = re.compile(r"^\s+([a-z]\w*)\s+(-?\d\S*)\s*$", re.M)
DL_NM = 3.0
RELATIVE = 1e-6
OFF_FLOOR_A = 1e-15


def header(corner="tt"):
    return kit.header(KIT, corner, 25, 1.8)


@functools.cache
def macro_geometries():
    found = set()
    for line in MACRO.read_text().splitlines():
        model = re.search(r"\s(sky130_fd_pr__\w+)\s", line)
        width = re.search(r"\sw=([\d.]+)", line, re.I)
        length = re.search(r"\sl=([\d.]+)", line, re.I)
        if model and width and length:
            found.add((model.group(1), float(width.group(1)), float(length.group(1))))
    return tuple(sorted(found))


def flavour_geometries():
    """The macro's geometries, with the hvt pfet drawn at the pfet sizes because the macro uses none."""
    geometries = list(macro_geometries())
    return geometries + [(PFET_HVT, width, length) for model, width, length in geometries if model == PFET]


def run(folder, title, text, body):
    spice.ngspice_version()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(f"* {title}\n{text}{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    assert not spice.first_error(output), spice.first_error(output)
    return output


def figures(output):
    return {name.lower(): float(value) for name, value in FIGURE.findall(output)}


def showmod_lints(output):
    blocks = re.split(r"^ BSIM\S* models", output, flags=re.M)[1:]
    return [float(dict(SHOWMOD.findall(block))["lint"]) for block in blocks]


def test_macro_geometries_cover_the_flavours():
    geometries = flavour_geometries()
    assert {model for model, _, _ in geometries} == set(globalmodels.FLAVOURS)
    assert len(geometries) >= 20


def test_library_text():
    geometries = [(NFET, 0.74, 0.15), (SPECIAL_NFET, 0.36, 0.15), (LATCHES[0], 0.21, 0.08)]
    nominal = globalmodels.library(header(), geometries)
    shifted = globalmodels.library(header(), geometries, dl_nm=DL_NM)

    knobs = shifted.knobs.splitlines()
    assert knobs[0].startswith(".param sw_polycd = {0.0+corner_factor*0.0 + 1.500000000e-09} +")
    assert "AGAUSS" in knobs[0]
    assert knobs[1:] == [f".param {model}__lint_diff = {{0.000000000e+00 - 1.500000000e-09}}" for model in LATCHES]
    assert shifted.text.index(".param sw_polycd") < shifted.text.index(".model")

    # the special nfet carries dl in its own lint
    lints = [re.search(r"\blint=(\S+)", library.text.split(".model ow_special_nfet_01v8")[1]).group(1)
             for library in (nominal, shifted)]
    assert float(lints[0]) - float(lints[1]) == pytest.approx(DL_NM * 1e-9 / 2, rel=1e-9, abs=0)

    line = shifted.device("x1", "d", "g", "0", "0", NFET, 0.74, 0.15, 2)
    assert line.startswith("mx1 d g 0 0 ow_nfet_01v8_w0p74u_l0p15u l=0.15 w=0.74 ")
    assert "delvto={ow_nfet_01v8_w0p74u_l0p15u_delvto}" in line
    assert line.endswith(" m=2")
    assert shifted.leff_vector("x1") == "@mx1[leff]"

    shifted.device("x2", "d", "g", "0", "0", LATCHES[0], 0.21, 0.08)
    assert shifted.lint_command("x2") == "showmod mx2 : lint"
    with pytest.raises(globalmodels.ModelError, match="BSIM3"):
        shifted.leff_vector("x2")


def test_unknown_flavour_is_named():
    with pytest.raises(globalmodels.ModelError, match="sky130_fd_pr__nfet_01v8_lvt"):
        globalmodels.library(header(), [("sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.15)])


@pytest.mark.parametrize("model, width, length", [
    (NFET, 1.0, 0.146),
    (LATCHES[0], 0.42, 0.15),
    (LATCHES[1], 0.14, 0.1),
    (SPECIAL_NFET, 0.5, 0.15),
])
def test_geometry_outside_every_bin_is_named(model, width, length):
    with pytest.raises(globalmodels.ModelError, match=rf"{model} w={width:g} l={length:g}: no bin"):
        globalmodels.library(header(), [(model, width, length)])


def test_device_outside_the_library_is_named():
    library = globalmodels.library(header(), [(NFET, 1.0, 0.15)])
    with pytest.raises(globalmodels.ModelError, match=f"{NFET} w=2 l=0.15 is not among"):
        library.device("x1", "d", "g", "0", "0", NFET, 2.0, 0.15)


def test_header_without_the_flavour_fails():
    with pytest.raises(globalmodels.ModelError, match=f"{NFET}: no subcircuit"):
        globalmodels.library("* no models\n", [(NFET, 1.0, 0.15)])


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="does not exist"):
        globalmodels.library(f".include {tmp_path / 'absent.spice'}\n", [(NFET, 1.0, 0.15)])


def test_mismatch_header_is_refused():
    text = header().replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    with pytest.raises(globalmodels.ModelError, match="MC_MM_SWITCH"):
        globalmodels.library(text, [(NFET, 1.0, 0.15)])


@pytest.mark.spice
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_kit_and_global_currents_agree(tmp_path, corner):
    geometries = flavour_geometries()
    library = globalmodels.library(header(corner), geometries)
    lines, names = ["vvdd vdd 0 1.8"], []
    for index, (model, width, length) in enumerate(geometries):
        # a pmos has its source and bulk on the supply and its drain at ground
        pmos = "pfet" in model
        rail, drain = ("vdd", "0") if pmos else ("0", "vdd")
        for bias, gate in (("on", drain), ("off", rail)):
            for kind in ("kit", "global"):
                name = f"{kind}_{bias}_{index}"
                lines.append(f"v{name} d_{name} {drain} 0")
                if kind == "kit":
                    lines.append(f"x{name} d_{name} {gate} {rail} {rail} {model} w={width:g} l={length:g} m=1")
                else:
                    lines.append(library.device(name, f"d_{name}", gate, rail, rail, model, width, length))
                names.append(name)
    control = [".control", "set numdgt=12", "op", *[f"let {name} = i(v{name})" for name in names],
               "print " + " ".join(names), ".endc"]
    output = run(tmp_path, f"kit subcircuits against global cards at {corner}", header(corner) + library.text,
                 "\n".join(lines + control))
    values = figures(output)

    misses = []
    for index, (model, width, length) in enumerate(geometries):
        for bias in ("on", "off"):
            own, flat = values[f"kit_{bias}_{index}"], values[f"global_{bias}_{index}"]
            difference = abs(flat - own)
            if bias == "on":
                assert abs(own) > 1e-6
            if difference > RELATIVE * abs(own) and not (bias == "off" and difference <= OFF_FLOOR_A):
                misses.append(f"{model} w={width:g} l={length:g} {bias}: kit {own:.12e} global {flat:.12e}")
    assert not misses, "\n".join(misses)


def knob_deck(corner, dl_nm):
    geometries = [(NFET, 1.0, 0.15), (PFET, 1.12, 0.15), (PFET_HVT, 1.12, 0.15), (SPECIAL_NFET, 0.36, 0.15),
                  (LATCHES[0], 0.21, 0.15), (LATCHES[0], 0.21, 0.08),
                  (LATCHES[1], 0.14, 0.15), (LATCHES[1], 0.14, 0.08)]
    library = globalmodels.library(header(corner), geometries, dl_nm=dl_nm)
    lines, lets, showmods = ["vvdd vdd 0 1.8"], [], []
    for index, (model, width, length) in enumerate(geometries):
        name = f"g{index}"
        kit_name = f"xk{index}"
        lines.append(library.device(name, "vdd", "vdd", "0", "0", model, width, length))
        lines.append(f"{kit_name} vdd vdd 0 0 {model} w={width:g} l={length:g}")
        if model in LATCHES:
            showmods += [library.lint_command(name), f"showmod m.{kit_name}.m{model} : lint"]
        else:
            lets += [f"let leff_{name} = {library.leff_vector(name)}",
                     f"let leff_k{index} = @m.{kit_name}.m{model}[leff]"]
    body = "\n".join(lines + [".control", "set numdgt=12", "op", *lets,
                              "print " + " ".join(let.split()[1] for let in lets), *showmods, ".endc"])
    return geometries, library, body


@pytest.fixture(scope="module")
def knob_output(tmp_path_factory):
    """The knob deck's output at a corner and shift, run once for every test of the module."""
    outputs = {}

    def output(corner, dl_nm):
        if (corner, dl_nm) not in outputs:
            geometries, library, body = knob_deck(corner, dl_nm)
            folder = tmp_path_factory.mktemp(f"knobs_{corner}_dl{dl_nm:g}")
            outputs[corner, dl_nm] = geometries, run(folder, f"length knobs at {corner}, dl {dl_nm:g} nm",
                                                     header(corner) + library.text, body)
        return outputs[corner, dl_nm]
    return output


@pytest.mark.spice
@pytest.mark.parametrize("corner, dl_nm", [("tt", DL_NM), ("ss", DL_NM), ("ff", DL_NM), ("tt", -DL_NM)])
def test_knobs_move_length(knob_output, corner, dl_nm):
    readings = {}
    for step in (0.0, dl_nm):
        geometries, output = knob_output(corner, step)
        readings[step] = figures(output), showmod_lints(output)

    (nominal, nominal_lints), (shifted, shifted_lints) = readings[0.0], readings[dl_nm]
    bsim4 = [index for index, (model, _, _) in enumerate(geometries) if model not in LATCHES]
    latches = [index for index, (model, _, _) in enumerate(geometries) if model in LATCHES]

    # at dl 0 the global cards keep the corner's own lengths
    for index in bsim4:
        assert nominal[f"leff_g{index}"] == pytest.approx(nominal[f"leff_k{index}"], rel=1e-12, abs=0)
    assert nominal_lints[0::2] == nominal_lints[1::2]

    for index in bsim4:
        moved = shifted[f"leff_g{index}"] - nominal[f"leff_g{index}"]
        assert moved == pytest.approx(dl_nm * 1e-9, rel=0.01, abs=0), geometries[index]
    for position, index in enumerate(latches):
        moved = shifted_lints[2 * position] - nominal_lints[2 * position]
        assert moved == pytest.approx(-dl_nm * 1e-9 / 2, rel=0.01, abs=0), geometries[index]


@pytest.mark.spice
def test_ss_keeps_the_corner_polycd(knob_output):
    lengths = {corner: figures(knob_output(corner, 0.0)[1])["leff_g0"] for corner in ("tt", "ss")}

    # ss widens the drawn length by twice its sw_polycd of 5.5 nm
    expression, _ = kit.corner_polycd(header("ss"))
    assert expression == "0.0+corner_factor*5.5e-09"
    assert lengths["ss"] - lengths["tt"] == pytest.approx(11e-9, rel=1e-6, abs=0)
