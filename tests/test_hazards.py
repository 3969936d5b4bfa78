import math
import re
import subprocess

import pytest

from oblate_wafer import kit, spice

pytestmark = pytest.mark.spice

KIT = "sky130A"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
SPECIAL_NFET = "sky130_fd_pr__special_nfet_01v8"
LATCHES = ("sky130_fd_pr__special_nfet_latch", "sky130_fd_pr__special_pfet_latch")
OVERRIDE = ".param sw_polycd = {1.5e-9} + 0*AGAUSS(0,1,1)"
FIGURE = re.compile(r"^(\S+) = ([-+]?\d\S*)\s*$", re.M)
SHOWMOD = re.compile(r"^\s+([a-z]\w*)\s+(-?\d\S*)\s*$", re.M)


def header():
    return kit.header(KIT, "tt", 25, 1.8)


def run(folder, title, body, before="", after=""):
    """Run one deck with the kit's tt header and return (exit code, output)."""
    spice.ngspice_version()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(f"* {title}\n{before}\n{header()}{after}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    return result.returncode, result.stdout + result.stderr


def figures(output):
    return {name.lower(): float(value) for name, value in FIGURE.findall(output)}


def showmod_blocks(output):
    """The parameters of each showmod block, in the order printed."""
    blocks = re.split(r"^ BSIM\S* models", output, flags=re.M)[1:]
    return [{name: float(value) for name, value in SHOWMOD.findall(block)} for block in blocks]


def leff(instance, model):
    return f"@m.{instance}.m{model}[leff]"


def loaded_subcircuits():
    names = set()
    for path in spice.model_files(header(), "."):
        names.update(name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", path.read_text(errors="replace"),
                                                         re.M | re.I))
    return names


def test_short_length_has_no_bin(tmp_path):
    body = "vd d 0 1.8\nvg g 0 1.8\nx1 d g 0 0 {model} w=1 l={length}\n.control\nop\nprint {probe}\n.endc"

    code, output = run(tmp_path / "l0p146", "nfet_01v8 drawn at 0.146 um",
                       body.format(model=NFET, length=0.146, probe=leff("x1", NFET)))
    assert "could not find a valid modelname" in output
    assert code != 0

    code, output = run(tmp_path / "l0p15", "nfet_01v8 drawn at 0.15 um",
                       body.format(model=NFET, length=0.15, probe=leff("x1", NFET)))
    assert code == 0
    assert figures(output)[leff("x1", NFET)] == pytest.approx(126.136e-9, abs=1e-15)


def test_undeclared_instance_parameter_is_ignored(tmp_path):
    body = ("vd d 0 1.8\nvg g 0 1.8\n"
            f"x1 d g 0 0 {NFET} w=1 l=0.15\n"
            f"x2 d g 0 0 {NFET} w=1 l=0.15 sw_polycd=2e-9\n"
            f".control\nset numdgt=12\nop\nlet plain = {leff('x1', NFET)}\nlet given = {leff('x2', NFET)}\n"
            "print plain given\n.endc")
    code, output = run(tmp_path, "sw_polycd on an X line", body)
    values = figures(output)
    assert code == 0
    assert values["given"] == values["plain"]
    assert not re.search(r"warning|error", output, re.I)


def test_polycd_override_needs_agauss_tail_after_library(tmp_path):
    body = (f"vd d 0 1.8\nvg g 0 1.8\nx1 d g 0 0 {NFET} w=1 l=0.15\n"
            f".control\nset numdgt=12\nop\nlet leff = {leff('x1', NFET)}\nprint leff\n.endc")
    placements = {
        "none": ("", ""),
        "plain_after": ("", ".param sw_polycd=1.5e-9"),
        "braces_after": ("", ".param sw_polycd = {1.5e-9}"),
        "agauss_after": ("", OVERRIDE),
        "agauss_before": (OVERRIDE, ""),
    }
    measured = {}
    for name, (before, after) in placements.items():
        code, output = run(tmp_path / name, f"sw_polycd override, {name}", body, before, after)
        assert code == 0
        measured[name] = figures(output)["leff"]

    assert measured["none"] == pytest.approx(126.136e-9, abs=1e-15)
    assert measured["plain_after"] == measured["none"]
    assert measured["braces_after"] == measured["none"]
    assert measured["agauss_before"] == measured["none"]
    assert measured["agauss_after"] - measured["none"] == pytest.approx(3e-9, abs=1e-15)


def test_special_nfet_ignores_polycd(tmp_path):
    assert SPECIAL_NFET in loaded_subcircuits()

    body = ("vd d 0 1.8\nvg g 0 1.8\n"
            f"x1 d g 0 0 {NFET} w=0.42 l=0.15\n"
            f"x2 d g 0 0 {SPECIAL_NFET} w=0.4 l=0.15\n"
            f".control\nset numdgt=12\nop\nlet leff_nfet = {leff('x1', NFET)}\n"
            f"let leff_special = {leff('x2', SPECIAL_NFET)}\nprint leff_nfet leff_special\n.endc")
    _, nominal = run(tmp_path / "nominal", "special_nfet_01v8 beside nfet_01v8", body)
    _, shifted = run(tmp_path / "shifted", "special_nfet_01v8 beside nfet_01v8, sw_polycd +1.5 nm", body,
                     after=OVERRIDE)
    nominal, shifted = figures(nominal), figures(shifted)

    assert shifted["leff_nfet"] - nominal["leff_nfet"] == pytest.approx(3e-9, abs=1e-15)
    assert nominal["leff_special"] == pytest.approx(126.136e-9, abs=1e-15)
    assert shifted["leff_special"] == nominal["leff_special"]


def test_latch_devices_are_bsim3(tmp_path):
    assert set(LATCHES) <= loaded_subcircuits()

    nfet, pfet = LATCHES
    body = ("vd d 0 1.8\nvg g 0 1.8\n"
            f"x1 d g 0 0 {nfet} w=0.21 l=0.15\n"
            f"x2 0 0 d d {pfet} w=0.14 l=0.15\n"
            f".control\nop\nprint {leff('x1', nfet)}\nprint {leff('x2', pfet)}\n"
            f"showmod m.x1.m{nfet} : lint\nshowmod m.x2.m{pfet} : lint\n.endc")
    code, output = run(tmp_path, "SRAM latch devices", body)

    # the unreadable parameter is reported, yet the batch run still exits cleanly
    assert code == 0
    assert output.count("Error: no such parameter leff.") == 2
    assert output.count("BSIM3v32 models") == 2
    assert [block["lint"] for block in showmod_blocks(output)] == [0.0, 0.0]


def test_nmos_off_state_floor(tmp_path):
    body = (f"vd d 0 1.8\nvg g 0 0\nvb b 0 0\nx1 d g 0 b {NFET} w=2 l=0.15\n"
            ".control\nset numdgt=12\ndc vg -0.4 0.1 0.01\nlet id = -i(vd)\nlet ib = i(vb)\n"
            "set wr_singlescale\nset wr_vecnames\nwrdata sweep.txt id ib\n.endc")
    sweeps = {}
    for name, option in (("default", ""), ("gmin_1e-15", ".option gmin=1e-15")):
        folder = tmp_path / name
        code, _ = run(folder, f"nfet_01v8 off state, gmin {name}", body, after=option)
        assert code == 0
        rows = [[float(value) for value in line.split()] for line in
                (folder / "sweep.txt").read_text().splitlines()[1:]]
        sweeps[name] = {round(gate, 3): (drain, body_current) for gate, drain, body_current in rows}

    sweep = sweeps["default"]
    off, floor = sweep[0.0][0], sweep[-0.4][0]
    deep = [drain for gate, (drain, _) in sweep.items() if gate <= -0.15]
    slope = math.log(sweep[0.01][0] / sweep[-0.01][0]) / 20
    assert off == pytest.approx(2.69e-12, rel=0.005, abs=0)
    assert floor == pytest.approx(1.81e-12, rel=0.005, abs=0)
    assert max(deep) / min(deep) < 1.015
    assert floor / off == pytest.approx(0.673, abs=0.005)
    assert sweep[0.0][1] == pytest.approx(floor, rel=0.001)
    assert slope == pytest.approx(0.00815, abs=0.0001)

    # the floor is the simulator's gmin across the drain junction: 1e-12 S at 1.8 V
    sweep = sweeps["gmin_1e-15"]
    slope = math.log(sweep[0.01][0] / sweep[-0.01][0]) / 20
    assert sweep[-0.4][0] < 0.02e-12
    assert sweep[0.0][0] == pytest.approx(off - 1.8e-12, rel=0.01, abs=0)
    assert slope == pytest.approx(0.0245, abs=0.0005)


def test_knob_gap_is_mobility(tmp_path):
    """At half supply the gate source and the kit's vth0 knob give the same Vgsteff but not the same current."""
    step = 0.02
    quantities = ("id", "vth", "vgsteff", "leff", "weff")
    cells, rows, names, lets, showmods = [], [], [], [], []
    for polarity, model in (("n", NFET), ("p", PFET)):
        # the knob raises vth0, which weakens an nmos and strengthens a pmos
        factor = kit.knob_geometry_factor(header(), model, 2.0, 0.15)
        knob = (step if polarity == "n" else -step) / factor
        source = -step if polarity == "n" else step
        cells += [f".subckt src_{polarity} d g s b\nX0 d gi s b {model} w=2 l=0.15\n"
                  f"vdvt gi g {source}\n.ends src_{polarity}",
                  f".subckt knob_{polarity} d g s b\n.param sw_vth0_{model}_mc = {knob:.9e}\n"
                  f"X0 d g s b {model} w=2 l=0.15\n.ends knob_{polarity}"]
        for kind in ("src", "knob"):
            name = f"{kind}_{polarity}"
            rows.append(f"x{name} vdd half 0 0 {name}" if polarity == "n" else f"x{name} 0 half vdd vdd {name}")
            for quantity in quantities:
                names.append(f"{name}_{quantity}")
                lets.append(f"let {names[-1]} = @m.x{name}.x0.m{model}[{quantity}]")
        showmods.append(f"showmod m.xsrc_{polarity}.x0.m{model} : mobmod binunit toxe ua lua wua pua ub lub wub pub")
    body = "\n".join([*cells, "vdd vdd 0 1.8", "vhalf half 0 0.9", *rows,
                      ".control", "set numdgt=12", "op", *lets, "print " + " ".join(names), *showmods, ".endc"])
    code, output = run(tmp_path, "gate source against vth0 knob at half supply", body)
    assert code == 0
    values = figures(output)
    cards = dict(zip("np", showmod_blocks(output)))

    def mobility(card, name):
        # bsim4 mobmod 0: u0 / (1 + ua e + ub e^2) with e = (vgsteff + 2 vth) / toxe, binned in metres
        assert card["mobmod"] == 0 and card["binunit"] == 2
        length, width = values[f"{name}_leff"], values[f"{name}_weff"]

        def binned(key):
            return (card[key] + card[f"l{key}"] / length + card[f"w{key}"] / width
                    + card[f"p{key}"] / (length * width))

        field = (values[f"{name}_vgsteff"] + 2 * values[f"{name}_vth"]) / card["toxe"]
        return 1 / (1 + binned("ua") * field + binned("ub") * field ** 2)

    measured, predicted = {}, {}
    for polarity, card in cards.items():
        source, knob = f"src_{polarity}", f"knob_{polarity}"
        assert values[f"{knob}_vgsteff"] == pytest.approx(values[f"{source}_vgsteff"], abs=0.5e-3)
        measured[polarity] = values[f"{knob}_id"] / values[f"{source}_id"]
        predicted[polarity] = mobility(card, knob) / mobility(card, source)

    assert measured["p"] == pytest.approx(1.0192, abs=0.0005)
    assert measured["n"] == pytest.approx(0.9972, abs=0.0005)
    assert predicted["p"] == pytest.approx(1.0213, abs=0.0005)
    assert predicted["n"] == pytest.approx(0.9963, abs=0.0005)

    # a velocity-saturated drain current follows mobility less than in proportion
    for polarity in cards:
        assert 0.6 < (measured[polarity] - 1) / (predicted[polarity] - 1) <= 1.0
