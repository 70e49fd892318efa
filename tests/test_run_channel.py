import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import run_channel  # noqa: E402


def test_deck_carries_the_pattern_and_nothing_else_changes():
    folder = ROOT / "build/test_run_channel"
    folder.mkdir(parents=True, exist_ok=True)
    currents = [1e-11 * (pixel + 1) for pixel in range(16)]
    config = run_channel.write_deck(currents, folder)
    deck = (folder / "channel_run.sp").read_text()
    bench = run_channel.BENCH.read_text()
    assert ".param iph0=1e-11" in deck
    assert ".param iph15=1.6e-10" in deck
    assert ".param iph8=1n" not in deck
    assert run_channel.LIGHT_BLOCK.sub("", deck) == run_channel.LIGHT_BLOCK.sub("", bench)
    assert 'include = "signoff/ocore.toml"' in config.read_text()


def test_a_bench_without_a_pattern_block_fails(tmp_path, monkeypatch):
    bench = tmp_path / "channel.sp"
    bench.write_text("title\n.end\n")
    monkeypatch.setattr(run_channel, "BENCH", bench)
    with pytest.raises(SystemExit, match="no light pattern block"):
        run_channel.write_deck([1e-10] * 16, tmp_path)


def test_a_bad_pattern_stops_before_any_simulation(tmp_path, monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("simulated a bad pattern")

    monkeypatch.setattr(run_channel.subprocess, "run", refuse)
    pattern = tmp_path / "light.txt"
    pattern.write_text("1e-10\n" * 15)
    with pytest.raises(SystemExit, match="15 photocurrents"):
        run_channel.main([str(pattern)])
