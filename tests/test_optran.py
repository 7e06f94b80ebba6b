# =============================================================================
# test_optran.py : the DC methods first, then the transient operating point
# =============================================================================
# The deck has a node with no DC path, charged by 1 uA into 1 pF. The
# project's [spice] init tries the DC methods first and only then takes the
# transient operating point at 100 us, where the node reads 100 V; the
# default fallback reads another time, and a zero step stops the run.

import os
import re
import shutil
import subprocess

import pytest

from deck import DC_ONLY, project_init

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
DECK = os.path.join(ROOT, "tests", "cases", "optran_no_dc_path.sp")


def run(folder, init_lines):
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *init_lines]) + "\n")
    shutil.copy(DECK, folder / "deck.sp")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=60, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    return done.returncode, done.stdout + done.stderr


@pytest.fixture(autouse=True)
def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


def test_default_fallback_prints_a_figure(tmp_path):
    code, text = run(tmp_path, [])
    assert "Transient op" in text
    assert "figure =" in text


def test_project_init_falls_back_after_the_dc_methods(tmp_path):
    code, text = run(tmp_path, project_init())
    assert code == 0
    assert text.index("gmin stepping") < text.index("Transient op started")
    assert "Transient op finished successfully" in text
    assert float(re.search(r"figure = (\S+)", text).group(1)) == pytest.approx(1, rel=0.01)
    assert float(re.search(r"charge = (\S+)", text).group(1)) == pytest.approx(100, rel=0.01)


def test_zero_step_stops_the_run(tmp_path):
    code, text = run(tmp_path, DC_ONLY)
    assert "figure =" not in text
    assert code != 0
    assert "operating point could not be simulated" in text


def test_zero_flags_arm_the_fallback(tmp_path):
    code, text = run(tmp_path, ["optran 0 0 0 100n 10u 0"])
    assert "Transient op started" in text
    assert "figure =" in text
