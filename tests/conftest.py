import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# the tests exercise the working tree, whether or not the package is installed
sys.path.insert(0, str(ROOT))


def pytest_configure(config):
    config.addinivalue_line("markers", "spice: runs ngspice on the PDK")


@pytest.fixture(scope="session", autouse=True)
def session_environment(tmp_path_factory):
    # signoff exports its own corner; the tests always take the study's
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("OBLATE_WAFER_WORKERS", "2")
        patch.setenv("OBLATE_WAFER_BUILD", str(tmp_path_factory.mktemp("build")))
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
            patch.delenv(name, raising=False)
        yield


@pytest.fixture
def cases():
    return CASES


@pytest.fixture(scope="session")
def ci_text():
    return (ROOT / "oblate_wafer" / "studies" / "ci.toml").read_text()


# the kit's macro is flattened and cut once a session, about 3 core-seconds each; cut and merge build new
# objects, so the tests share them
@pytest.fixture(scope="session")
def kit_macro():
    from oblate_wafer import netlist, readslice
    text = readslice.netlist_text(readslice.macro_netlist("sky130A"))
    return tuple(netlist.flatten(netlist.parse(text), readslice.MACRO))


@pytest.fixture(scope="session")
def kit_cut(kit_macro):
    from oblate_wafer import readslice
    return readslice.cut(list(kit_macro))


@pytest.fixture(scope="session")
def kit_merged(kit_cut):
    from oblate_wafer import readslice
    return readslice.merge(kit_cut)
