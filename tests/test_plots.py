# =============================================================================
# test_plots.py : datasheet curves, dynamic range and cutoff budget
# =============================================================================
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
import cutoff_budget  # noqa: E402
import dynamic_range  # noqa: E402
import plots  # noqa: E402

TRIM_KNOWN = [75.9, 78.8, 81.7, 84.7, 87.8, 91.0, 94.3, 97.7,
              101.2, 104.8, 108.6, 112.5, 116.5, 120.7, 125.0, 129.5]


def case_text(name):
    return (CASES / name).read_text()


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def butterworth_table(corner_hz, gain_db=0.0):
    frequencies = [10e3 * 10 ** (index / 100) for index in range(201)]
    return "".join(f"{f:.6e} {gain_db + plots.butterworth_db(f, corner_hz):.6f}\n" for f in frequencies)


def thd_run(folder, name, swings, thd):
    log = folder / name / "spec" / "thd" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(f"swing = {swings[0]}\nswing = {swings[1]}\n"
                   f"thd_100mvpp_dbc = {thd[0]}\nthd_200mvpp_dbc = {thd[1]}\n")
    return log


# -----------------------------------------------------------------------------
# Trim log
# -----------------------------------------------------------------------------
def test_trim_known():
    assert plots.read_trim(CASES / "plots_trim_known.txt") == pytest.approx(TRIM_KNOWN)


def test_trim_second_print_of_the_same_vector_is_not_mixed_in():
    text = case_text("plots_trim_known.txt") + "Index   step_max_pct    fc_code_khz     \n0\t3.8\t1.0\n"
    assert plots.printed_vector(text, "fc_code_khz") == pytest.approx(TRIM_KNOWN)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("7\t9.770000e+01\t\n", ""),           # a code missing
    lambda text: text.replace("15\t1.295000e+02\t\n", ""),          # cut short
    lambda text: text.replace("Index   fc_code_khz", "Index   other"),
    lambda text: text.replace("9.770000e+01", "-1.000000e-03"),     # code not measured
])
def test_trim_garbled_fails(tmp_path, edit):
    path = written(tmp_path, "run.log", edit(case_text("plots_trim_known.txt")))
    with pytest.raises(plots.PlotError):
        plots.read_trim(path)


def test_trim_missing_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_trim(tmp_path / "run.log")


# -----------------------------------------------------------------------------
# THD logs and dynamic range
# -----------------------------------------------------------------------------
def test_thd_known():
    assert plots.read_thd(CASES / "plots_thd_known.txt") == [(0.1, -50.0), (0.2, -39.7)]


@pytest.mark.parametrize("old, new", [
    ("swing = 2.000000e-01\n", ""),
    ("thd_200mvpp_dbc = -3.970000e+01\n", ""),
    ("thd_100mvpp_dbc = -5.000000e+01", "thd_100mvpp_dbc = nan"),
])
def test_thd_garbled_fails(tmp_path, old, new):
    path = written(tmp_path, "run.log", case_text("plots_thd_known.txt").replace(old, new))
    with pytest.raises(plots.PlotError):
        plots.read_thd(path)


def test_swing_at_limit_known():
    # -40 dBc lies 10/10.3 of the way from 100 to 200 mVpp in log swing
    expected = 0.1 * 2 ** (10 / 10.3)
    points = [(0.1, -50.0), (0.2, -39.7), (0.3, -30.0)]
    assert dynamic_range.swing_at_limit(points) == pytest.approx(expected, rel=1e-9)
    assert dynamic_range.swing_at_limit(points[::-1]) == pytest.approx(expected, rel=1e-9)


def test_swing_at_limit_takes_the_first_crossing():
    points = [(0.1, -50.0), (0.15, -38.0), (0.2, -45.0), (0.25, -35.0)]
    assert dynamic_range.swing_at_limit(points) < 0.15


@pytest.mark.parametrize("points", [
    [(0.1, -39.0), (0.2, -30.0)],        # above the limit from the start
    [(0.1, -50.0), (0.2, -45.0)],        # never reaches it
    [(0.1, -50.0)],
])
def test_swing_at_limit_fails_unbracketed(points):
    with pytest.raises(dynamic_range.RangeError):
        dynamic_range.swing_at_limit(points)


def test_dynamic_range_known():
    # 282.8 mVpp is 100 mVrms, against 100 uVrms
    assert dynamic_range.dynamic_range_db(0.2 * math.sqrt(2), 100.0) == pytest.approx(60.0, abs=1e-9)


def test_noise_total_known_and_garbled(tmp_path):
    assert dynamic_range.read_noise_total(CASES / "plots_noise_log_known.txt") == pytest.approx(121.8)
    twice = written(tmp_path, "twice.log", case_text("plots_noise_log_known.txt") + "out_uvrms = 1.3e+02\n")
    with pytest.raises(dynamic_range.RangeError):
        dynamic_range.read_noise_total(twice)
    none = written(tmp_path, "none.log", "Doing analysis at TEMP = 27\n")
    with pytest.raises(dynamic_range.RangeError):
        dynamic_range.read_noise_total(none)
    with pytest.raises(plots.PlotError):
        dynamic_range.read_noise_total(tmp_path / "missing.log")


def test_thd_levels_sorted_over_runs(tmp_path):
    thd_run(tmp_path, "b", (0.15, 0.25), (-45.0, -35.0))
    thd_run(tmp_path, "a", (0.1, 0.2), (-50.0, -39.7))
    points = plots.thd_levels(tmp_path, "tt")
    assert [swing for swing, _ in points] == [0.1, 0.15, 0.2, 0.25]
    assert points[1] == (0.15, -45.0)


def test_thd_levels_over_several_folders(tmp_path):
    thd_run(tmp_path / "one", "a", (0.1, 0.2), (-50.0, -39.7))
    thd_run(tmp_path / "two", "b", (0.15, 0.25), (-45.0, -35.0))
    points = plots.thd_levels([tmp_path / "one", tmp_path / "two"], "tt")
    assert [swing for swing, _ in points] == [0.1, 0.15, 0.2, 0.25]
    assert plots.thd_levels([tmp_path / "one", tmp_path / "two"], "tt") == plots.thd_levels(
        [tmp_path / "two", tmp_path / "one"], "tt")
    with pytest.raises(plots.PlotError):
        plots.thd_levels([tmp_path / "one", tmp_path / "two"], "ss_cold")


def test_thd_levels_fail_on_a_run_without_figures(tmp_path):
    thd_run(tmp_path, "a", (0.1, 0.2), (-50.0, -39.7))
    broken = tmp_path / "b" / "spec" / "thd" / "tt" / "run.log"
    broken.parent.mkdir(parents=True)
    broken.write_text("Error: no such vector\n")
    with pytest.raises(plots.PlotError):
        plots.thd_levels(tmp_path, "tt")
    with pytest.raises(plots.PlotError):
        plots.thd_levels(tmp_path / "none", "tt")


def test_dynamic_range_command(tmp_path, capsys):
    thd_run(tmp_path, "a", (0.1, 0.2), (-50.0, -39.7))
    thd_run(tmp_path, "b", (0.15, 0.25), (-45.0, -35.0))
    noise = CASES / "plots_noise_log_known.txt"
    assert dynamic_range.main(["--thd", str(tmp_path), "--noise", str(noise)]) == 0
    swing = 0.15 * (0.2 / 0.15) ** (5 / 5.3)
    expected = 20 * math.log10(swing / (2 * math.sqrt(2)) / 121.8e-6)
    assert f"dynamic range {expected:.1f} dB" in capsys.readouterr().out
    assert dynamic_range.main(["--thd", str(tmp_path), "--noise", str(tmp_path / "no.log")]) == 1


# -----------------------------------------------------------------------------
# Noise spectrum
# -----------------------------------------------------------------------------
def test_noise_known():
    points = plots.read_noise(CASES / "plots_noise_known.txt")
    assert points[0] == (1e5, 4e-7)
    assert points[-1] == (1e6, 1e-7)


@pytest.mark.parametrize("text", [
    " 1.0e+05 4.0e-07\n",                          # one point
    " 1.0e+05 4.0e-07\n 1.0e+06 0\n",              # zero density
    " 1.0e+06 4.0e-07\n 1.0e+05 2.0e-07\n",        # falling frequency
    " 1.0e+05 4.0e-07\n 1.0e+06 abc\n",
])
def test_noise_garbled_fails(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_noise(written(tmp_path, "noise_spectrum.txt", text))


# -----------------------------------------------------------------------------
# Whole command
# -----------------------------------------------------------------------------
def inputs(tmp_path):
    model = tmp_path / "model"
    model.mkdir()
    for corner, corner_hz in (("tt", 100e3), ("ss_cold", 96e3), ("ff_hot", 104e3)):
        (model / f"filter_{corner}.txt").write_text(butterworth_table(corner_hz))
        (model / f"sweep_{corner}.txt").write_text(butterworth_table(corner_hz, -0.1))
    run = tmp_path / "run"
    for corner in plots.NOISE_CORNERS:
        folder = run / "spec" / "noise" / corner
        folder.mkdir(parents=True)
        (folder / "noise_spectrum.txt").write_text(case_text("plots_noise_known.txt"))
    trim = run / "spec" / "trim" / "tt"
    trim.mkdir(parents=True)
    (trim / "run.log").write_text(case_text("plots_trim_known.txt"))
    thd = tmp_path / "thd"
    thd_run(thd, "a", (0.1, 0.2), (-50.0, -39.7))
    thd_run(thd, "b", (0.15, 0.25), (-45.0, -35.0))
    out = tmp_path / "out"
    out.mkdir()
    return ["--model", str(model), "--runs", str(run), "--thd", str(thd), "--out", str(out)], out


def test_plots_drawn(tmp_path):
    arguments, out = inputs(tmp_path)
    assert plots.main(arguments) == 0
    for name in ("magnitude", "noise", "thd_levels", "trim"):
        size = (out / f"{name}.png").stat().st_size
        assert 0 < size < 100_000


def test_plots_fail_on_a_missing_input(tmp_path, capsys):
    arguments, out = inputs(tmp_path)
    (tmp_path / "model" / "sweep_ss_cold.txt").unlink()
    assert plots.main(arguments) == 1
    assert "sweep_ss_cold.txt is missing" in capsys.readouterr().err
    assert not (out / "magnitude.png").exists()


def test_plots_fail_on_a_garbled_response(tmp_path):
    arguments, _ = inputs(tmp_path)
    (tmp_path / "model" / "filter_tt.txt").write_text("1e5 -3.0 extra\n2e5 -1.0\n")
    assert plots.main(arguments) == 1


# -----------------------------------------------------------------------------
# Cutoff budget on the model
# -----------------------------------------------------------------------------
def test_budget_known_answers(tmp_path):
    # Every g up 10% scales the ideal filter's corner by exactly 1.1; the MIM
    # capacitors up 10% lower it by a little less than 1/1.1, as cp stays
    base, changes = cutoff_budget.budget(CASES / "model_params_ideal.txt",
                                         {"bias": 0.1, "mim": 0.1}, build=tmp_path)
    assert base == pytest.approx(100e3, rel=1e-3)
    assert changes["bias"] == pytest.approx(10.0, abs=0.05)
    assert -9.1 < changes["mim"] < -8.4
    assert changes["all"] == pytest.approx(100 * (1.1 * (1 + changes["mim"] / 100) - 1), abs=0.1)


def test_budget_moves_only_its_group():
    lines, where = cutoff_budget.read_params(CASES / "model_params_typical.txt")
    after = cutoff_budget.moved(lines, where, cutoff_budget.GROUPS["cell3"], -0.5)
    changed = [name for name, index in where.items() if lines[index] != after[index]]
    assert sorted(changed) == ["g3a", "g3b"]
    assert float(after[where["g3a"]].split()[1]) == pytest.approx(18.765e-6 / 2)


@pytest.mark.parametrize("moves", [["cell5=0.1"], ["bias=abc"], ["mim=-1.5"], ["bias=0.1", "bias=0.2"], []])
def test_budget_bad_moves_fail(moves):
    with pytest.raises(cutoff_budget.BudgetError):
        cutoff_budget.parse_moves(moves)


def test_budget_missing_params_fail(tmp_path):
    with pytest.raises(cutoff_budget.BudgetError):
        cutoff_budget.read_params(tmp_path / "params_tt.txt")
