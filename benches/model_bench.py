# =============================================================================
# model_bench.py : real-number model against transistors at one corner
# =============================================================================
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import model_params  # noqa: E402

LOG_ERROR = re.compile(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                       r"undefined parameter|unable to open|can't find|could not find")


class BenchError(Exception):
    pass


def compose(deck, header, netlist, preamble=""):
    """A deck of benches/ with the run's models and cells, its includes
    made absolute, and the preamble put in ahead of its own lines."""
    lines = (ROOT / "benches" / deck).read_text().split("\n")
    body = re.sub(r"(?m)^\.include (\S+)\s*$",
                  lambda line: f".include {(ROOT / 'benches' / line[1]).resolve()}", "\n".join(lines[1:]))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{preamble}{body}\n.end\n"


def simulate(folder, name, text, outputs):
    """Run one deck in the run folder; its log text. Outputs left by an
    earlier run are removed first, so that a failed run cannot pass them on."""
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {name}.sp; see {folder / name}.log")
    found = [line.strip() for line in text.split("\n") if LOG_ERROR.search(line)]
    if found:
        raise BenchError(f"{name}.log: {found[0][:200]}")
    missing = [output for output in outputs if not (folder / output).exists()]
    if missing:
        raise BenchError(f"{name}.sp wrote no {', '.join(missing)}")
    return text


def run_model(folder, stem, arguments, out):
    """The real-number model on the run's parameter file, written to out."""
    out.unlink(missing_ok=True)
    command = ["python3", str(ROOT / "model" / "run_model.py"), "--params", str(folder / f"params_{stem}.txt"),
               *arguments, "--out", str(out)]
    with open(folder / "model_run.log", "a") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"the model exited with {done.returncode}; see {folder / 'model_run.log'}")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    seed = os.environ.get("SIGNOFF_SEED", "")
    stem = corner + (f"_seed{seed}" if seed else "")

    # Trim search and whole-filter response
    log = simulate(folder, "model_filter", compose("model_filter.sp", header, netlist),
                   ["model_filter_50k.txt", "model_filter_band.txt"])
    code = model_params.read_printed(log, ["model_code"])["model_code"]
    if code != int(code) or not 0 <= code <= 15:
        raise BenchError(f"the trim search picked code {code}")
    transistor = []
    for part in ("50k", "band"):
        frequencies, vectors = model_params.read_wrdata(folder / f"model_filter_{part}.txt")
        gains = model_params.vector((frequencies, vectors), "gain_db")
        transistor += [(f, g.real) for f, g in zip(frequencies, gains)]

    # Block runs at the picked code
    preamble = f".control\nsetplot const\nlet model_code = {int(code)}\n.endc\n"
    log = simulate(folder, "model_blocks", compose("model_blocks.sp", header, netlist, preamble),
                   ["model_z.txt", "model_x.txt"])
    mim = model_params.read_printed(log, ["mim_c0", "mim_c2", "mim_c3", "mim_c4"])
    params, extra = model_params.extract(model_params.read_wrdata(folder / "model_z.txt"),
                                         model_params.read_wrdata(folder / "model_x.txt"), mim, corner, code)

    # Parameters and transistor response
    comments = [f"Jorpass model parameters at {corner}" + (f", mismatch seed {seed}" if seed else "")
                + ", written by benches/model_bench.py from model_blocks.sp",
                f"largest one-pole fit miss {100 * extra['fit_miss']:.3f}% of g ({extra['fit_miss_at']})"]
    text = model_params.format_params(params, comments)
    built = ROOT / "build" / "model"
    built.mkdir(parents=True, exist_ok=True)
    (built / f"params_{stem}.txt").write_text(text)
    (folder / f"params_{stem}.txt").write_text(text)
    response = "".join(f"{f:.10g} {g:.6f}\n" for f, g in transistor)
    note = f"# Jorpass gain in to out on transistors at {corner}, code {int(code)}, written by benches/model_bench.py\n"
    note += "# freq_hz gain_db\n"
    (built / f"filter_{stem}.txt").write_text(note + response)
    (folder / f"filter_{stem}.txt").write_text(note + response)

    # Model at the same frequencies, and swept for its own shape
    out = folder / f"model_{stem}.txt"
    run_model(folder, stem, ["--freqs", ",".join(f"{f:.10g}" for f, _ in transistor)], out)
    model = model_params.read_gain(out)
    passband, at_50k = model_params.compare(transistor, model)
    sweep = folder / f"model_sweep_{stem}.txt"
    run_model(folder, stem, ["--sweep", "40e3", "1e6", "50"], sweep)
    try:
        shape = measure.shape_db(model_params.read_gain(sweep))
    except measure.MeasureError as error:
        raise BenchError(f"the model's sweep: {error}") from None
    # The same equations in closed form, against the Icarus run
    frequencies = [f for f, _ in model]
    closed, _ = model_params.compare(model, list(zip(frequencies, model_params.divider_gain(params, frequencies))))

    for name in model_params.NAMES:
        print(f"{name:<7} {params[name]}")
    print(f"closed_form_db = {abs(closed):.4f}")
    print(f"passband_error_db = {abs(passband):.4f}")
    print(f"error_50k_db = {abs(at_50k):.4f}")
    print(f"shape_db = {shape:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_params.ModelDataError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
