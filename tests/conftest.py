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
