import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("channel", ROOT / "benches" / "channel.py")
channel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(channel)

VDD = 1.2
PERIOD = 10e-6
RF = 5e6


def synthetic(residuals=(0.5e-9, 2e-9, -1.5e-9), done_at=(130e-6, 130e-6, 130e-6), supply=(30e-6, 31e-6, 32e-6),
              codes=((64, 32, 1), (64, 32, 41), (64, 96, 80)), blockade=6e-9, reset_low=((0, 22e-6),)):
    time = np.linspace(0, 220e-6, 44001)
    waves = {"time": time}
    waves["clk"] = np.where(((time - 5e-6) % PERIOD < PERIOD / 2) & (time >= 5e-6), VDD, 0.0)
    low = np.zeros_like(time, dtype=bool)
    for start, stop in reset_low:
        low |= (time >= start) & (time <= stop)
    waves["rst_n"] = np.where(low, 0.0, VDD)
    waves["blk"] = np.where(time > 170e-6, blockade * 1e9, 0.0)
    for index in range(3):
        waves[f"iin{index}"] = np.full_like(time, 0.35)
        waves[f"vout{index}"] = 0.35 - residuals[index] * RF + np.zeros_like(time)
        waves[f"done{index}"] = np.where(time > done_at[index], VDD, 0.0)
        waves[f"vdd{index}"] = np.full_like(time, -supply[index])
    waves["vout2"] = waves["vout2"] + np.where(time > 170e-6, blockade * RF, 0.0)
    for index, (reset_code, first_code, final_code) in enumerate(codes):
        code = np.where(time < 50e-6, reset_code, np.where(time < 60e-6, first_code, final_code))
        for bit in range(7):
            waves[f"b{index}_{bit}"] = np.where((code >> bit) & 1, VDD, 0.0)
    return waves


def write(path, waves):
    names = list(waves)
    with open(path, "w") as handle:
        handle.write(" ".join("time" if n == "time" else (f"i({n})" if n.startswith("vdd") else f"v({n})")
                              for n in names) + "\n")
        for row in np.column_stack([waves[n] for n in names]):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_known_answer():
    result = channel.figures(synthetic())
    assert result["gain_mohm"] == pytest.approx(5.0, rel=1e-3)
    assert result["residual_1"] == pytest.approx(0.5, abs=1e-3)
    assert result["residual_30"] == pytest.approx(2.0, abs=1e-3)
    assert result["residual_60"] == pytest.approx(-1.5, abs=1e-3)
    assert result["cal_clocks"] == 11
    assert result["idd_ua"] == pytest.approx(32.0, rel=1e-3)
    assert result["first_code_30"] == 32
    assert result["first_code_60"] == 96
    assert result["final_code_1"] == 1
    assert result["final_code_60"] == 80


def test_clock_spur_known_answer():
    # A 2 mV sine at the clock frequency and a 0.5 mV one at twice it, on a level of 0.35 V.
    time = np.linspace(0, 100e-6, 20001)
    vout = 0.35 + 2e-3 * np.sin(2 * np.pi * time / PERIOD) + 0.5e-3 * np.sin(4 * np.pi * time / PERIOD)
    peak, rms, fundamental = channel.clock_spur(time, vout, 40e-6, PERIOD)
    assert fundamental == pytest.approx(2e-3, rel=1e-3)
    assert rms == pytest.approx(np.sqrt((2e-3 ** 2 + 0.5e-3 ** 2) / 2), rel=1e-3)
    assert peak == pytest.approx(np.ptp(vout[(time >= 40e-6) & (time <= 60e-6)]), rel=1e-6)
    with pytest.raises(channel.WaveformError):
        channel.clock_spur(time, vout, 90e-6, PERIOD)


def test_spur_is_worst_lane_in_both_orders():
    for loud in (0, 2):
        waves = synthetic()
        time = waves["time"]
        waves[f"vout{loud}"] = waves[f"vout{loud}"] + 1e-3 * np.sin(2 * np.pi * time / PERIOD)
        waves[f"vout{2 - loud}"] = waves[f"vout{2 - loud}"] + 0.2e-3 * np.sin(2 * np.pi * time / PERIOD)
        result = channel.figures(waves)
        assert result["spur_vout_fclk_mv"] == pytest.approx(1.0, rel=1e-2)
        assert result["spur_vout_rms_mv"] == pytest.approx(1.0 / np.sqrt(2), rel=1e-2)
        assert result["spur_iin_rms_pa"] == pytest.approx(1e-3 / np.sqrt(2) / RF * 1e12, rel=1e-2)


def test_second_reset_counts_from_last_release():
    # Reset again from 55 to 62 us. The synthetic code is final from 60 us, so the first code seen
    # after the last release is the final one.
    result = channel.figures(synthetic(reset_low=((0, 22e-6), (55e-6, 62e-6))))
    assert result["cal_clocks"] == 7
    assert result["first_code_30"] == 41
    assert result["first_code_60"] == 80


def test_lanes_are_named_by_index():
    result = channel.figures(synthetic(), channel.LANES, ())
    assert result["residual_lane1"] == pytest.approx(2.0, abs=1e-3)
    assert result["final_code_lane2"] == 80
    assert not any(name.startswith("first_code") for name in result)


def test_done_before_last_release_does_not_count():
    with pytest.raises(channel.WaveformError):
        channel.figures(synthetic(done_at=(130e-6, 130e-6, 130e-6), reset_low=((0, 22e-6), (135e-6, 140e-6))))


def test_worst_clocks_and_supply_in_both_orders():
    late_first = channel.figures(synthetic(done_at=(138e-6, 120e-6, 125e-6), supply=(40e-6, 30e-6, 20e-6)))
    late_last = channel.figures(synthetic(done_at=(120e-6, 125e-6, 138e-6), supply=(20e-6, 30e-6, 40e-6)))
    assert late_first["cal_clocks"] == late_last["cal_clocks"] == 12
    assert late_first["idd_ua"] == pytest.approx(40.0, rel=1e-3)
    assert late_last["idd_ua"] == pytest.approx(40.0, rel=1e-3)


def test_file_round_trip(tmp_path):
    write(tmp_path / "channel.dat", synthetic())
    result = channel.figures(channel.read_waveforms(tmp_path / "channel.dat"))
    assert result["residual_30"] == pytest.approx(2.0, abs=1e-3)


def test_unfinished_channel_fails():
    with pytest.raises(channel.WaveformError):
        channel.figures(synthetic(done_at=(130e-6, 1.0, 130e-6)))


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert channel.main([]) == 1
    assert "=" not in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "channel.dat", synthetic())
    lines = (tmp_path / "channel.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "channel.dat").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert channel.main([]) == 1
    assert "=" not in capsys.readouterr().out


def test_unknown_argument_fails(capsys):
    assert channel.main(["--lane"]) == 2
    assert "=" not in capsys.readouterr().out


def test_short_file_fails(tmp_path):
    write(tmp_path / "channel.dat", synthetic())
    lines = (tmp_path / "channel.dat").read_text().splitlines()[:2000]
    (tmp_path / "channel.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(channel.WaveformError):
        channel.figures(channel.read_waveforms(tmp_path / "channel.dat"))
