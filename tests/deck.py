# =============================================================================
# deck.py : runs a known-answer deck from tests/cases in ngspice
# =============================================================================
import os
import pathlib
import re
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]


# The DC methods without the transient fallback, so an operating point that
# they cannot find fails, as it does when the fallback fails too
DC_ONLY = ["optran 1 1 1 0 100u 0"]


def project_init():
    with open(ROOT / "signoff" / "jorpass.toml", "rb") as file:
        return tomllib.load(file)["spice"]["init"]


def run(case, tmp_path, replace=(), init=False):
    """ngspice's result for tests/cases/CASE with the benches' includes found
    and each (old, new) pair replaced; init puts the project's [spice] init
    lines in a .spiceinit, as signoff does, or the lines given."""
    deck = (ROOT / "tests" / "cases" / case).read_text()
    deck = deck.replace("../../benches/", str(ROOT / "benches") + "/")
    deck = re.sub(r"^\.include \.\./\.\./tests/cases/(\S+)$",
                  lambda line: (ROOT / "tests" / "cases" / line.group(1)).read_text(), deck,
                  flags=re.MULTILINE)
    for old, new in replace:
        assert old in deck
        deck = deck.replace(old, new)
    (tmp_path / "case.sp").write_text(deck)
    env = dict(os.environ)
    if init:
        lines = project_init() if init is True else init
        (tmp_path / ".spiceinit").write_text("\n".join(["set num_threads=1", *lines]) + "\n")
        env["SPICE_USERINIT_DIR"] = str(tmp_path)
    return subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120, env=env)


def figures(text, names=r"\w+"):
    """{name: value} of every 'name = value' line whose name matches names."""
    found = re.findall(rf"^({names}) = (\S+)$", text, re.MULTILINE)
    return {name: float(value) for name, value in found}
