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
    assert ".param powerups=1" in deck
    assert ".param powerups=2" not in deck
    one_power_up = run_channel.POWER_UPS.sub(".param powerups=1", bench)
    assert run_channel.LIGHT_BLOCK.sub("", deck) == run_channel.LIGHT_BLOCK.sub("", one_power_up)
    assert 'include = "signoff/ocore.toml"' in config.read_text()


def test_a_bench_without_a_pattern_block_fails(tmp_path, monkeypatch):
    bench = tmp_path / "channel.sp"
    bench.write_text("title\n.end\n")
    monkeypatch.setattr(run_channel, "BENCH", bench)
    with pytest.raises(SystemExit, match="no light pattern block"):
        run_channel.write_deck([1e-10] * 16, tmp_path)


def test_a_bench_without_the_power_up_count_fails(tmp_path, monkeypatch):
    bench = tmp_path / "channel.sp"
    bench.write_text("title\n* light pattern\n.param iph0=1n\n* end of light pattern\n.end\n")
    monkeypatch.setattr(run_channel, "BENCH", bench)
    with pytest.raises(SystemExit, match="no powerups parameter"):
        run_channel.write_deck([1e-10] * 16, tmp_path)


def test_a_bad_pattern_stops_before_any_simulation(tmp_path, monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("simulated a bad pattern")

    monkeypatch.setattr(run_channel.subprocess, "run", refuse)
    pattern = tmp_path / "light.txt"
    pattern.write_text("1e-10\n" * 15)
    with pytest.raises(SystemExit, match="15 photocurrents"):
        run_channel.main([str(pattern)])


def test_the_dim_case_is_a_step_on_10_pa():
    import light
    currents = light.read_pattern(ROOT / "tests/cases/light_step_10p.txt")
    assert currents[:8] == [10e-12] * 8
    assert currents[8:] == [100e-12] * 8


def test_the_report_gives_the_pixels_and_the_first_frame_maps(tmp_path, monkeypatch, capsys):
    def fake_signoff(*args, **kwargs):
        log = tmp_path / "build/signoff/channel_run/spec/channel_run/tt/run.log"
        log.parent.mkdir(parents=True)
        lines = []
        for pixel in range(16):
            lines.append(f"decision pixel {pixel} pos {int(pixel == 8)} neg {int(pixel == 7)} response_mv {pixel}.5")
        for pixel in range(16):
            lines.append(f"map pixel {pixel} pos {int(pixel == 9)} neg {int(pixel == 2)}")
        log.write_text("\n".join(lines) + "\n")
        return run_channel.subprocess.CompletedProcess(args, 0, "", "")

    monkeypatch.setattr(run_channel, "ROOT", tmp_path)
    monkeypatch.setattr(run_channel.subprocess, "run", fake_signoff)
    monkeypatch.setattr(run_channel, "plot", lambda *args: None)
    run_channel.main([str(ROOT / "tests/cases/light_step_10p.txt")])
    out = capsys.readouterr().out
    assert "positive edge" in out and "negative edge" in out
    assert "9.50" in out
    assert "edge_pos_map (pixel 15 to 0): 0000001000000000" in out
    assert "edge_neg_map (pixel 15 to 0): 0000000000000100" in out
    assert "minutes" in out


def test_a_log_without_maps_fails(tmp_path, monkeypatch):
    def fake_signoff(*args, **kwargs):
        log = tmp_path / "build/signoff/channel_run/spec/channel_run/tt/run.log"
        log.parent.mkdir(parents=True)
        log.write_text("".join(f"decision pixel {pixel} pos 0 neg 0 response_mv 0\n" for pixel in range(16)))
        return run_channel.subprocess.CompletedProcess(args, 0, "", "")

    monkeypatch.setattr(run_channel, "ROOT", tmp_path)
    monkeypatch.setattr(run_channel.subprocess, "run", fake_signoff)
    with pytest.raises(SystemExit, match="no 'map' lines"):
        run_channel.main([str(ROOT / "tests/cases/light_step_10p.txt")])
