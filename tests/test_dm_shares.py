# Differential DC current shares

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import dm_shares  # noqa: E402
from mallard.errors import MallardError  # noqa: E402


def test_spread_known_answer():
    mean, sigma = dm_shares.spread([1.0, 3.0, 5.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(2.0)


def test_spread_scales_with_the_samples():
    _, sigma = dm_shares.spread([2.0, 6.0, 10.0])
    assert sigma == pytest.approx(4.0)


def test_spread_rejects_short_or_bad_input():
    with pytest.raises(MallardError):
        dm_shares.spread([1.0])
    with pytest.raises(MallardError):
        dm_shares.spread([1.0, math.nan])


def test_shares_in_either_order():
    first = dm_shares.shares({"tails": 2.0, "pair": 1.0})
    second = dm_shares.shares({"pair": 1.0, "tails": 2.0})
    assert first == second
    assert first["tails"] == pytest.approx(0.8)
    assert first["pair"] == pytest.approx(0.2)


def test_shares_reject_zero_spread():
    with pytest.raises(MallardError):
        dm_shares.shares({"tails": 0.0, "pair": 0.0})


def write_samples(folder, values):
    for index, value in enumerate(values, 1):
        sample = folder / f"tt_sample_{index}"
        sample.mkdir()
        (sample / "run.log").write_text(f"gm_ms = 0.99\nidc_ua = {value}\nnull_offset_mv = 1.0\n")


def test_read_samples(tmp_path, monkeypatch):
    monkeypatch.setattr(dm_shares, "SAMPLES", 3)
    write_samples(tmp_path, [-1.5, 0.25, 2.0])
    assert sorted(dm_shares.read_samples(tmp_path)) == [-1.5, 0.25, 2.0]


def test_read_samples_fails_on_a_missing_or_garbled_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(dm_shares, "SAMPLES", 2)
    write_samples(tmp_path, [1.0, 2.0])
    (tmp_path / "tt_sample_2" / "run.log").write_text("gm_ms = 0.99\nidc_ua = oops\n")
    with pytest.raises(MallardError):
        dm_shares.read_samples(tmp_path)
    (tmp_path / "tt_sample_2" / "run.log").write_text("gm_ms = 0.99\n")
    with pytest.raises(MallardError):
        dm_shares.read_samples(tmp_path)


def test_read_samples_fails_on_a_missing_sample(tmp_path, monkeypatch):
    monkeypatch.setattr(dm_shares, "SAMPLES", 3)
    write_samples(tmp_path, [1.0, 2.0])
    with pytest.raises(MallardError):
        dm_shares.read_samples(tmp_path)


def test_group_copy_draws_only_the_group(tmp_path, monkeypatch):
    lines = ["xm1a da inp sa vss sg13_hv_nmos w=320u l=1u ng=32",
             "xm1b db inn sb vss sg13_hv_nmos w=320u l=1u ng=32",
             "xrda sa sm vss rppd w=2u l=26.5u",
             "xm2a sa vbn ta vss sg13_hv_nmos w=240u l=2u ng=30"]
    assert dm_shares.kept("md_input", lines, "pair") == {"xm1a", "xm1b"}
    assert dm_shares.kept("md_input", lines, "p_ratio") == set()
    with pytest.raises(MallardError):
        dm_shares.kept("md_input", lines, "tails")
