import pytest

from oblate_wafer import spice

DIVIDER = """* divider
v1 a 0 1.5
r1 a b 1k
r2 b 0 2k
.control
op
let vb = v(b)
print vb
.endc
.end
"""


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("OBLATE_WAFER_BUILD", str(tmp_path))
    return tmp_path


def test_parse_reads_figures_only():
    output = "\n".join([
        "Circuit: * readback",
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
        "freq = 1.716124e+09",
        "  Rb_Vg_N = -2.000000e-02  ",
        "leak_n0=3.5e-12",
        "v(out) = 9.000000e-01",
        "pair = 1 2",
        "No. of Data Rows : 1",
    ])

    assert spice.parse(output) == {"freq": 1.716124e9, "rb_vg_n": -0.02, "leak_n0": 3.5e-12}


def test_first_error():
    output = "Circuit: * deck\nwarning, can't find model 'b'\nERROR: fatal error in ngspice, exit(1)\nlast line\n"

    assert spice.first_error(output) == "ERROR: fatal error in ngspice, exit(1)"
    assert spice.first_error("Circuit: * deck\nvb = 1.000000e+00\n") is None


def test_build_root_follows_environment(build):
    assert spice.build_root() == build


@pytest.mark.spice
def test_run_reads_figures(build):
    assert spice.run(DIVIDER, "divider", ["vb"]) == {"vb": pytest.approx(1.0, rel=1e-6)}


@pytest.mark.spice
def test_garbled_deck_names_path(build):
    garbled = "* garbled\nq1 a b\nr1 a 0 1k zz=\n.control\nop\n.endc\n.end\n"

    with pytest.raises(spice.SpiceError, match="ngspice failed") as error:
        spice.run(garbled, "garbled", ["vb"])
    message = str(error.value)
    assert str(build / "run") in message
    assert "garbled.sp" in message


@pytest.mark.spice
def test_missing_figure_fails(build):
    with pytest.raises(spice.SpiceError, match="no value for vc") as error:
        spice.run(DIVIDER, "missing", ["vb", "vc"])
    assert "missing.sp" in str(error.value)


@pytest.mark.spice
def test_title_mentioning_error_runs(build):
    deck = DIVIDER.replace("* divider", "* error budget")

    assert spice.run(deck, "title", ["vb"]) == {"vb": pytest.approx(1.0, rel=1e-6)}


def refuse_ngspice(monkeypatch):
    def refuse(*arguments, **options):
        raise AssertionError("ngspice was started")

    monkeypatch.setattr(spice.subprocess, "run", refuse)


@pytest.mark.spice
def test_cache_hit_does_not_start_ngspice(build, monkeypatch):
    first = spice.run(DIVIDER, "divider", ["vb"])
    refuse_ngspice(monkeypatch)

    assert spice.run(DIVIDER, "divider", ["vb"]) == first
    assert len(list((build / "cache").glob("*/*.out"))) == 1


@pytest.mark.spice
def test_changed_deck_misses_cache(build, monkeypatch):
    spice.run(DIVIDER, "divider", ["vb"])
    refuse_ngspice(monkeypatch)

    with pytest.raises(AssertionError, match="ngspice was started"):
        spice.run(DIVIDER.replace("r2 b 0 2k", "r2 b 0 3k"), "divider", ["vb"])


@pytest.mark.spice
def test_changed_include_misses_cache(build, tmp_path, monkeypatch):
    included = tmp_path / "load.spice"
    included.write_text("r2 b 0 2k\n")
    deck = DIVIDER.replace("r2 b 0 2k", f".include {included}")
    assert spice.run(deck, "include", ["vb"]) == {"vb": pytest.approx(1.0, rel=1e-6)}

    included.write_text("r2 b 0 3000\n")
    refuse_ngspice(monkeypatch)
    with pytest.raises(AssertionError, match="ngspice was started"):
        spice.run(deck, "include", ["vb"])


def test_shared_include_is_listed_once_in_first_order(tmp_path):
    shared = tmp_path / "shared.spice"
    shared.write_text("r9 c 0 1k\n")
    for name in ("first", "second"):
        (tmp_path / f"{name}.spice").write_text(f".include {shared}\n")
    deck = f".include {tmp_path / 'first.spice'}\n.include {tmp_path / 'second.spice'}\n"

    expected = [tmp_path / "first.spice", shared, tmp_path / "second.spice"]
    assert spice.model_files(deck, tmp_path) == [path.resolve() for path in expected]


@pytest.mark.spice
def test_failed_run_is_not_cached(build):
    with pytest.raises(spice.SpiceError):
        spice.run(DIVIDER, "missing", ["vc"])

    assert not list((build / "cache").glob("*/*.out"))


def test_run_all_keeps_order(monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, name, expected: {"name": name})

    jobs = [("", f"deck{k}", []) for k in (3, 1, 2)]
    assert spice.run_all(jobs) == [{"name": "deck3"}, {"name": "deck1"}, {"name": "deck2"}]


def test_workers_from_environment():
    assert spice.workers() == 2
