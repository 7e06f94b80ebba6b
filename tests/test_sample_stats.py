# =============================================================================
# test_sample_stats.py : mismatch spread on known samples
# =============================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import sample_stats  # noqa: E402


def write_samples(folder, values, figure="dz4_mv"):
    for index, value in enumerate(values, start=1):
        run = folder / f"tt_sample_{index}"
        run.mkdir()
        run.joinpath("run.log").write_text(f"iref_ua = 1.03\n{figure} = {value}\nother = 5\n")


def test_known_spread(tmp_path, capsys):
    # mean 2, sample sigma 10, |mean| + 3 sigma 32
    write_samples(tmp_path, [-8.0, 12.0, -8.0, 12.0, 2.0 + 0.0])
    values, missing = sample_stats.collect(tmp_path, "dz4_mv")
    assert missing == []
    mean, sigma, bound = sample_stats.spread(list(values.values()))
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(10.0)
    assert bound == pytest.approx(32.0)


def test_bound_and_sign(tmp_path):
    # a negative mean counts as much as a positive one
    write_samples(tmp_path, [-30.0, -20.0, -40.0])
    assert sample_stats.main([str(tmp_path), "dz4_mv", "--max", "50"]) == 1
    assert sample_stats.main([str(tmp_path), "dz4_mv", "--max", "60"]) == 0


@pytest.mark.parametrize("values", [[1.0, 9.0, 2.0], [9.0, 1.0, 2.0]])
def test_worst_in_both_orders(tmp_path, capsys, values):
    write_samples(tmp_path, values)
    assert sample_stats.main([str(tmp_path), "dz4_mv"]) == 0
    assert "worst 9 in tt_sample_" in capsys.readouterr().out


def test_missing_figure_fails(tmp_path, capsys):
    # a refused sample fails the run, and the others are still summed
    write_samples(tmp_path, [1.0, 2.0, 3.0])
    (tmp_path / "tt_sample_2" / "run.log").write_text("iref_ua = 1.03\n")
    assert sample_stats.main([str(tmp_path), "dz4_mv"]) == 1
    out = capsys.readouterr().out
    assert "2 samples, mean 2," in out
    assert "no figure in 1 samples: tt_sample_2" in out


def test_too_few_figures_fail(tmp_path):
    write_samples(tmp_path, [1.0, 2.0])
    (tmp_path / "tt_sample_2" / "run.log").write_text("iref_ua = 1.03\n")
    assert sample_stats.main([str(tmp_path), "dz4_mv"]) == 2


@pytest.mark.parametrize("text", ["dz4_mv = nan\n", "dz4_mv = 1.5e\n", "dz4_mv = 1\ndz4_mv = 2\n"])
def test_garbled_value_fails(tmp_path, text):
    write_samples(tmp_path, [1.0, 2.0, 3.0])
    (tmp_path / "tt_sample_1" / "run.log").write_text(text)
    assert sample_stats.main([str(tmp_path), "dz4_mv"]) == 2


def test_no_samples_fails(tmp_path):
    assert sample_stats.main([str(tmp_path), "dz4_mv"]) == 2
