import contextlib
import io
import os
import subprocess
import sys
from pathlib import Path

import pytest

from oblate_wafer import cli as command_line

ROOT = Path(__file__).resolve().parents[1]


def cli_process(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "oblate_wafer", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def cli(*arguments):
    # main() in this process, as __main__ calls it; a fresh interpreter costs about 1.8 core-seconds
    # of imports a call, so only the tests that start one check the module's own entry
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.chdir(ROOT), contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        try:
            status = command_line.main(list(arguments))
        except SystemExit as stop:
            status = stop.code
    return subprocess.CompletedProcess(["oblate-wafer", *arguments], status, stdout.getvalue(), stderr.getvalue())


def test_sites_of_ci_study():
    result = cli_process("sites", "ci")

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split()[:2] for line in lines] == [
        ["fast", "wafer1/die05_03/tile02_03/P1"],
        ["slow", "wafer1/die15_10/tile03_02/P2"],
        ["centre", "wafer1/die08_08/tile02_02/P1"],
    ]
    assert "dl_nm = 6.5810 dvthn_mv = 29.8760 dvthp_mv = 64.9703" in lines[1]


def test_sites_of_default_study():
    result = cli("sites")

    assert result.returncode == 0, result.stderr
    assert result.stdout


def test_sites_of_case_study(cases):
    result = cli("sites", str(cases / "negative_dl.toml"))

    assert result.returncode == 0, result.stderr
    assert result.stdout.split()[:4] == ["low", "wafer1/die01_01/tile00_01/P1", "dl_nm", "="]
    assert "dl_nm = -4.0000" in result.stdout


@pytest.mark.parametrize("command", ["monitor", "run", "predict", "report", "liberty"])
@pytest.mark.parametrize("case, message", [
    ("nokit.toml", "kit nokit is not on this machine"),
    ("garbled.toml", "garbled.toml: not a readable study file"),
    ("absent.toml", "absent.toml does not exist"),
])
def test_run_errors_exit_one(cases, command, case, message):
    result = cli(command, str(cases / case))

    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("oblate-wafer: ")
    assert message in result.stderr
    assert "Traceback" not in result.stderr


def test_unknown_bench_is_refused():
    result = cli("bench", "nosuch")

    assert result.returncode == 2
    assert "invalid choice" in result.stderr


def test_extract_of_an_unknown_plan_exits_one():
    result = cli("extract", "ci", "--plan", "spiral")

    assert result.returncode == 1
    assert "study ci has no plan spiral" in result.stderr


def test_extract_refuses_a_study_with_part_of_a_span(tmp_path, ci_text):
    path = tmp_path / "partial.toml"
    path.write_text("\n".join(line for line in ci_text.splitlines() if not line.startswith("dvthp = [")) + "\n")

    result = cli("extract", str(path), "--plan", "checkerboard")

    assert result.returncode == 1
    assert "surface gives the span of dl, dvthn only" in result.stderr


def test_views_written_again_need_their_measurements():
    result = cli_process("liberty", "ci", "--from-measured")

    assert result.returncode == 1
    assert "no measured views at" in result.stderr
    assert "Traceback" not in result.stderr
