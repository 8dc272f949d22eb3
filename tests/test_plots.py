import os
import struct
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import plots  # noqa: E402

VDD = 1.2
LSB = 0.7e-9


# SYNTHETIC RUN FOLDER

def write_cells(folder, kind="extracted"):
    label = "* dac_array, extracted by Magic" if kind == "extracted" else "* dac_array"
    (folder / "cells.spice").write_text(f"* The cells of bench\n{label}\n.subckt dac_array A B\n.ends\n")


def write_wrdata(path, names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


def write_linearity(path, currents, sign=1.0):
    _, dnl, inl = plots.linearity(currents)
    rows = ["code,current_a,dnl_lsb,inl_lsb"]
    rows += [f"{code},{current:.9e},{sign * d:.6f},{sign * i:.6f}"
             for code, (current, d, i) in enumerate(zip(currents, dnl, inl))]
    path.write_text("\n".join(rows) + "\n")


def channel_waves(final_codes=(1, 42, 84)):
    """A clock, a reset release and three lanes that hold code 64 and then their final codes."""
    time = np.linspace(0, 200e-6, 4001)
    clock = VDD * ((time % 10e-6) >= 5e-6)
    waves = {"time": time, "v(clk)": clock, "v(rst_n)": VDD * (time > 20e-6)}
    for lane, final in enumerate(final_codes):
        code = np.where(time < 120e-6, 64, final)
        waves[f"v(vout{lane})"] = 0.35 + 0.01 * lane + 0 * time
        waves[f"v(done{lane})"] = VDD * (time >= 120e-6)
        for bit in range(7):
            waves[f"v(b{lane}_{bit})"] = VDD * ((code >> bit) & 1)
    return waves


def write_run(root):
    run = root / "spec"
    frequency = np.logspace(2, 8, 61)
    for corner in plots.CORNERS:
        for bench, name, column, values in (
                ("tia", "tia_transimpedance.dat", "zt", 5e6 / np.sqrt(1 + (frequency / 1e5) ** 2)),
                ("noise", "noise_density.dat", "inoise_spectrum", 2e-13 * (1 + 100 / frequency))):
            folder = run / bench / corner
            folder.mkdir(parents=True)
            write_cells(folder)
            write_wrdata(folder / name, ["frequency", column], [frequency, values])
        folder = run / "dac" / corner
        folder.mkdir(parents=True)
        write_cells(folder)
        write_linearity(folder / "dac_linearity.csv", 1e-12 + LSB * np.arange(128))
    folder = run / "channel" / "tt"
    folder.mkdir(parents=True)
    write_cells(folder)
    waves = channel_waves()
    write_wrdata(folder / "channel.dat", list(waves), list(waves.values()))
    return run


def write_sweep(path, rows=None):
    if rows is None:
        rows = [f"{corner},{baseline},{int(baseline / 0.7)},11,{0.1 * sign},ok"
                for corner in plots.CORNERS for baseline, sign in ((1.0, 1), (30.0, -1))]
    path.write_text("# model sweep\n# second comment\ncorner,baseline_na,code,clocks,residual_na,status\n"
                    + "\n".join(rows) + "\n")


def run_script(*arguments, interpreter=sys.executable):
    return subprocess.run([interpreter, os.path.join(ROOT, "doc", "plots.py"), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


# KNOWN ANSWERS

def test_linearity_known_answer():
    # One code raised by half an LSB of 2 nA, with both end points in place
    currents = 1e-10 + 2e-9 * np.arange(128)
    currents[10] += 1e-9
    lsb, dnl, inl = plots.linearity(currents)
    assert lsb == pytest.approx(2e-9, rel=1e-12)
    assert dnl[0] == 0
    assert dnl[10] == pytest.approx(0.5, abs=1e-9)
    assert dnl[11] == pytest.approx(-0.5, abs=1e-9)
    assert inl[10] == pytest.approx(0.5, abs=1e-9)
    others = [code for code in range(128) if code not in (10, 11)]
    assert np.allclose(dnl[others], 0, atol=1e-9)
    assert np.allclose(np.delete(inl, 10), 0, atol=1e-9)


def test_linearity_endpoint_lsb():
    # A half-LSB step at the MSB transition is spread over the end-point LSB.
    currents = np.arange(128, dtype=float) * 1e-9
    currents[64:] += 0.5e-9
    lsb, dnl, inl = plots.linearity(currents)
    assert lsb == pytest.approx(127.5e-9 / 127)
    assert dnl[64] == pytest.approx(1.5 * 127 / 127.5 - 1)
    assert inl[63] == pytest.approx(63 * 127 / 127.5 - 63)
    assert inl[127] == pytest.approx(0, abs=1e-12)


def test_linearity_falling_currents_fail():
    with pytest.raises(plots.InputError):
        plots.linearity(-np.arange(128.0))
    with pytest.raises(plots.InputError):
        plots.linearity(np.arange(127.0))


def test_code_from_bits():
    codes = np.array([0, 1, 2, 64, 83, 127])
    bits = [VDD * ((codes >> bit) & 1) + 0.01 for bit in range(7)]
    assert list(plots.code_from_bits(bits, 0.5 * VDD)) == list(codes)


def test_code_from_bits_needs_seven():
    with pytest.raises(plots.InputError):
        plots.code_from_bits([np.zeros(3)] * 6, 0.6)


def test_rising_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    signal = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 1.2])
    assert list(plots.rising_edges(time, signal, 0.3)) == pytest.approx([1.25, 4.25])


def test_codes_at_clock():
    waves = channel_waves((1, 42, 84))
    moments, codes = plots.clocked_codes(waves)
    assert moments[1] == pytest.approx(5e-6, abs=0.1e-6)
    assert np.all(np.diff(moments) > 0)
    for lane, final in enumerate((1, 42, 84)):
        assert list(codes[lane][(moments > 0) & (moments < 120e-6)]) == [64] * 12
        assert codes[lane][-1] == final


def test_stopped_clock_fails():
    waves = channel_waves()
    waves["v(clk)"] = np.zeros_like(waves["time"])
    with pytest.raises(plots.InputError, match="CLK"):
        plots.clocked_codes(waves)


def test_netlist_kind(tmp_path):
    write_cells(tmp_path, "schematic")
    assert plots.netlist_of(str(tmp_path)) == "schematic"
    write_cells(tmp_path, "extracted")
    assert plots.netlist_of(str(tmp_path)) == "extracted"


# READERS

def test_sweep_reads_failures(tmp_path):
    rows = [f"{corner},5.0,7,11,0.2,ok" for corner in plots.CORNERS]
    rows.append('fast_hot,42.0,,,,"no DONE within 20 clocks, stopped"')
    write_sweep(tmp_path / "sweep.csv", rows)
    sweep = plots.read_sweep(str(tmp_path / "sweep.csv"))
    assert list(sweep["fast_hot"]["failed"]) == [42.0]
    assert list(sweep["tt"]["residual"]) == [0.2]
    assert len(sweep["tt"]["failed"]) == 0


@pytest.mark.parametrize("rows", [
    ["tt,1.0,1,11,0.1,ok", "slow_cold,1.0,1,11,0.1,ok"],
    ["tt,1.0,1,11,0.1,ok", "slow_cold,1.0,1,11,0.1,ok", "fast_hot,1.0,1,11,zero,ok"],
    ["tt,1.0,1,11,0.1,ok", "slow_cold,1.0,1,11,0.1,ok", "fast_hot,1.0,1,11,0.1"],
    ["tt,1.0,1,11,0.1,ok", "slow_cold,1.0,1,11,0.1,ok", "ff,1.0,1,11,0.1,ok"],
    ["tt,1.0,1,11,0.1,ok", "slow_cold,1.0,1,11,0.1,ok", "fast_hot,1.0,1,11,0.1,"],
    ["tt,1.0,1,11,0.1,ok", "slow_cold,1.0,1,11,0.1,ok", "fast_hot,1.0,1,11,nan,ok"],
], ids=["missing corner", "garbled residual", "short row", "unknown corner", "no status", "not finite"])
def test_bad_sweep_fails(tmp_path, rows):
    write_sweep(tmp_path / "sweep.csv", rows)
    with pytest.raises(plots.InputError):
        plots.read_sweep(str(tmp_path / "sweep.csv"))


def test_sweep_without_column_fails(tmp_path):
    (tmp_path / "sweep.csv").write_text("# model\ncorner,baseline_na,code,residual_na,status\n")
    with pytest.raises(plots.InputError, match="clocks"):
        plots.read_sweep(str(tmp_path / "sweep.csv"))


def test_residual_limits():
    assert plots.read_residual_limits(plots.LIMITS) == [4.0, 2.0]


def test_asymmetric_limit_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "residual_30"\nmin = -3\nmax = 4\nunit = "nA"\n'
                    '[[spec]]\nname = "residual_30_stretch"\nmin = -2\nmax = 2\nunit = "nA"\n')
    with pytest.raises(plots.InputError, match="symmetric"):
        plots.read_residual_limits(str(path))


def test_linearity_file_round_trip(tmp_path):
    currents = 1e-12 + LSB * np.arange(128)
    currents[64:] += 0.2 * LSB
    write_linearity(tmp_path / "dac_linearity.csv", currents)
    codes, dnl, inl = plots.read_linearity(str(tmp_path / "dac_linearity.csv"))
    assert list(codes) == list(range(128))
    assert dnl[64] == pytest.approx(1.2 * 127 / 127.2 - 1, abs=1e-5)


def test_linearity_file_with_flipped_sign_fails(tmp_path):
    currents = 1e-12 + LSB * np.arange(128)
    currents[64:] += 0.2 * LSB
    write_linearity(tmp_path / "dac_linearity.csv", currents, sign=-1.0)
    with pytest.raises(plots.InputError, match="differs"):
        plots.read_linearity(str(tmp_path / "dac_linearity.csv"))


def test_short_linearity_file_fails(tmp_path):
    path = tmp_path / "dac_linearity.csv"
    write_linearity(path, 1e-12 + LSB * np.arange(128))
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(plots.InputError, match="127 rows"):
        plots.read_linearity(str(path))


def test_wrdata_garbled_line_fails(tmp_path):
    path = tmp_path / "noise_density.dat"
    path.write_text(" frequency inoise_spectrum\n 1.0e2 2.0e-13\n 2.0e2 oops\n")
    with pytest.raises(plots.InputError, match=":3:"):
        plots.read_wrdata(str(path), ("frequency", "inoise_spectrum"))


def test_wrdata_missing_column_fails(tmp_path):
    path = tmp_path / "tia_transimpedance.dat"
    path.write_text(" frequency zt\n 1.0e2 5e6\n 2.0e2 5e6\n")
    with pytest.raises(plots.InputError, match="inoise_spectrum"):
        plots.read_wrdata(str(path), ("frequency", "inoise_spectrum"))


def test_wrdata_non_positive_fails(tmp_path):
    path = tmp_path / "tia_transimpedance.dat"
    path.write_text(" frequency zt\n 1.0e2 5e6\n 2.0e2 0\n")
    with pytest.raises(plots.InputError, match="positive"):
        plots.read_positive(str(path), "frequency", "zt")


# WHOLE SCRIPT

def test_missing_run_folder_fails(tmp_path):
    result = run_script(tmp_path / "absent", tmp_path / "out")
    assert result.returncode == 1
    assert "absent is missing" in result.stderr
    assert not (tmp_path / "out").exists()


def test_missing_corner_fails(tmp_path):
    run = write_run(tmp_path)
    for path in (run / "noise" / "fast_hot").iterdir():
        path.unlink()
    (run / "noise" / "fast_hot").rmdir()
    result = run_script(run, tmp_path / "out")
    assert result.returncode == 1
    assert "fast_hot is missing" in result.stderr


def test_missing_layout_fails(tmp_path):
    run = write_run(tmp_path)
    result = run_script(run, tmp_path / "out", "--gds", f"segnull_sar={tmp_path / 'absent.gds'}")
    assert result.returncode == 1
    assert "absent.gds is missing" in result.stderr


def test_mixed_netlists_fail(tmp_path):
    run = write_run(tmp_path)
    write_cells(run / "tia" / "slow_cold", "schematic")
    result = run_script(run, tmp_path / "out")
    assert result.returncode == 1
    assert "different DAC netlists" in result.stderr


def text_chunks(path):
    data = path.read_bytes()
    chunks = {}
    position = 8
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        if kind == b"tEXt":
            keyword, _, text = data[position + 8:position + 8 + length].partition(b"\0")
            chunks[keyword.decode("latin-1")] = text.decode("latin-1")
        position += 12 + length
    return chunks


def test_plots_are_drawn(tmp_path):
    # The drawing needs matplotlib, which is installed for KLayout's Python.
    run = write_run(tmp_path)
    write_sweep(tmp_path / "sweep.csv")
    interpreter = os.environ.get("PYTHON_EXE", "python3")
    result = run_script(run, tmp_path / "out", "--sweep", tmp_path / "sweep.csv", interpreter=interpreter)
    assert result.returncode == 0, result.stderr
    names = ["residual_sweep", "transimpedance", "noise_density", "dac_linearity", "calibration"]
    for name in names:
        path = tmp_path / "out" / f"{name}.png"
        assert 1000 < path.stat().st_size < plots.MAX_BYTES
        width, height = struct.unpack(">II", path.read_bytes()[16:24])
        assert (width, height) == (800, 500)
        caption = text_chunks(path)["Comment"]
        assert "doc/plots.py" in caption
        assert any(word in caption for word in ("model", "schematic", "extracted"))
    assert "sweep.csv" in text_chunks(tmp_path / "out" / "residual_sweep.png")["Comment"]
    assert "channel.dat" in text_chunks(tmp_path / "out" / "calibration.png")["Comment"]
