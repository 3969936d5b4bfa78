import pytest

from oblate_wafer import kit, monitors, study


def edited(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def load_edit(tmp_path, text, old, new):
    path = tmp_path / "edited.toml"
    path.write_text(edited(text, old, new))
    return path


def test_ci_study_loads():
    loaded = study.load("ci")

    assert loaded.name == "ci"
    assert loaded.seed == 7275
    assert loaded.kit == "sky130A"
    assert loaded.corner == "tt"
    assert loaded.dies == (17, 17)
    assert loaded.tiles == (6, 6)
    assert loaded.wafers == 2
    assert loaded.samples == (50, 200)
    assert list(loaded.sites) == ["fast", "slow", "centre"]
    assert loaded.site("slow").path == "wafer1/die15_10/tile03_02/P2"
    assert loaded.avt == pytest.approx({"nfet_01v8": 3.0695, "pfet_01v8": 2.928, "pfet_01v8_hvt": 2.75}, rel=1e-12)


def test_garbled_toml_names_file(cases):
    path = cases / "garbled.toml"

    with pytest.raises(study.StudyError, match="not a readable study file") as error:
        study.load(path)
    assert str(path) in str(error.value)


def test_missing_file_names_it(tmp_path):
    path = tmp_path / "absent.toml"

    with pytest.raises(study.StudyError, match="does not exist") as error:
        study.load(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("old, new, key", [
    ("[study]", "colour = \"blue\"\n\n[study]", "'colour'"),
    ("across = {u = 3.6, v = 1.6,", "across = {w = 0.1, u = 3.6, v = 1.6,", "'model.dl.across.w'"),
    ("name = \"slow\"\n", "name = \"slow\"\nreticle = 2\n", "'site[1].reticle'"),
])
def test_unknown_key_is_named(tmp_path, ci_text, old, new, key):
    path = load_edit(tmp_path, ci_text, old, new)

    with pytest.raises(study.StudyError, match="unknown key") as error:
        study.load(path)
    assert key in str(error.value)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("old, new, missing", [
    ("seed = 7275\n", "", "study.seed"),
    ("step_ps = 2\n", "", "monitor.step_ps"),
    ("die_sigma = 1.65\nacross = {u = 18.0", "across = {u = 18.0", "model.dvthn.die_sigma"),
    ("uv = -25.0, vv = 20.0}", "uv = -25.0}", "model.dvthn.across.vv"),
])
def test_missing_key_is_named(tmp_path, ci_text, old, new, missing):
    path = load_edit(tmp_path, ci_text, old, new)

    with pytest.raises(study.StudyError, match="has no") as error:
        study.load(path)
    assert missing in str(error.value)


def test_reference_pattern_must_be_zero(tmp_path, ci_text):
    path = load_edit(tmp_path, ci_text, "pattern = {P1 = 0.0, P2 = 4.0}", "pattern = {P1 = 0.5, P2 = 4.0}")

    with pytest.raises(study.StudyError, match=r"model\.dvthn\.pattern\.P1"):
        study.load(path)


def test_polynomial_given_as_number_is_refused(tmp_path, ci_text):
    path = load_edit(tmp_path, ci_text, "across = {u = 3.6, v = 1.6, uu = 4.0, uv = -5.0, vv = 4.0}",
                     "across = 3.6")

    with pytest.raises(study.StudyError, match="across"):
        study.load(path)


def test_die_with_one_index_is_refused(tmp_path, ci_text):
    path = load_edit(tmp_path, ci_text, "die = [5, 3]", "die = [5]")

    with pytest.raises(study.StudyError, match="die"):
        study.load(path)


def test_nokit_fails_in_kit_root(cases):
    loaded = study.load(cases / "nokit.toml")

    with pytest.raises(kit.KitError, match="kit nokit is not on this machine"):
        kit.kit_root(loaded.kit)
    with pytest.raises(kit.KitError, match="nokit"):
        monitors.Context.from_study(loaded)


def test_empty_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    with pytest.raises(kit.KitError, match="does not exist") as error:
        kit.kit_root("sky130A")
    assert str(tmp_path) in str(error.value)
    with pytest.raises(kit.KitError, match="sky130A"):
        kit.header("sky130A", "tt", 25, 1.8)


def test_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="corner xx"):
        kit.header("sky130A", "xx", 25, 1.8)


def test_plan_pattern_needs_an_offset_in_every_parameter(tmp_path, ci_text):
    path = load_edit(tmp_path, ci_text, "pattern = {P1 = 0.0, P2 = -3.0}", "pattern = {P1 = 0.0}")

    with pytest.raises(study.StudyError, match=r"plan\.checkerboard\.patterns must list patterns of the model \(P1\)"):
        study.load(path)
