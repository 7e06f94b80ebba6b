# =============================================================================
# test_optran.py : a failed operating point stops the run
# =============================================================================
# The deck has a node with no DC path. ngspice's default transient fallback
# turns it into a figure, and the project's [spice] init must stop it instead.

import os
import shutil
import subprocess
import tomllib

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
DECK = os.path.join(ROOT, "tests", "cases", "optran_no_dc_path.sp")


def run(folder, init_lines):
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *init_lines]) + "\n")
    shutil.copy(DECK, folder / "deck.sp")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=60, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    return done.returncode, done.stdout + done.stderr


def project_init():
    with open(os.path.join(ROOT, "signoff", "jorpass.toml"), "rb") as file:
        return tomllib.load(file)["spice"]["init"]


@pytest.fixture(autouse=True)
def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


def test_default_fallback_prints_a_figure(tmp_path):
    code, text = run(tmp_path, [])
    assert "Transient op" in text
    assert "figure =" in text


def test_project_init_stops_the_run(tmp_path):
    code, text = run(tmp_path, project_init())
    assert "figure =" not in text
    assert code != 0
    assert "operating point could not be simulated" in text


def test_zero_flags_arm_the_fallback(tmp_path):
    code, text = run(tmp_path, ["optran 0 0 0 100n 10u 0"])
    assert "Transient op started" in text
    assert "figure =" in text
