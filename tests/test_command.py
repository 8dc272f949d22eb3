import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import command  # noqa: E402

KIT_INIT = "osdi 'psp103.osdi'\n"


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A made-up kit folder that holds only the ngspice start-up file."""
    folder = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(KIT_INIT)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return folder / ".spiceinit"


def test_spiceinit_copies_the_kit_file(kit, tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    command.spiceinit(str(run))
    assert (run / ".spiceinit").read_text() == KIT_INIT
    assert sorted(path.name for path in run.iterdir()) == [".spiceinit"]


def test_spiceinit_leaves_an_equal_file_alone(kit, tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    command.spiceinit(str(run))
    before = (run / ".spiceinit").stat().st_ino
    command.spiceinit(str(run))
    assert (run / ".spiceinit").stat().st_ino == before


def test_spiceinit_replaces_another_file(kit, tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / ".spiceinit").write_text("* not the kit's\n")
    command.spiceinit(str(run))
    assert (run / ".spiceinit").read_text() == KIT_INIT


def test_spiceinit_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError):
        command.spiceinit(str(tmp_path))


def test_spiceinit_needs_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(command.SimulationError):
        command.spiceinit(str(tmp_path))


# STEERING SWITCH PROBES
def steering_netlist(path, extracted):
    """A dac_steer with one switch per probe, named as in the schematic or numbered afresh."""
    lines = [".subckt dac_steer IIN DUMP Y0 Y1 Y2 Y3 Y4 Y5 Y6 YH B0 B1 B2 B3 B4 B5 B6 DONE VDD VSS"]
    switches = [(f"XMSD{bit}", "DUMP", f"Y{bit}") for bit in range(7)]
    switches += [("XMSDH", "DUMP", "YH"), ("XMSI0", "IIN", "Y0"), ("XMSI6", "IIN", "Y6")]
    for index, (name, outer, inner) in enumerate(switches):
        if extracted:
            name = f"X{index}"
            if index % 2:
                outer, inner = inner, outer
        lines.append(f"{name} {outer} G{index} {inner} VSS sg13_lv_nmos w=0.3u l=0.13u")
    lines.append(".ends dac_steer")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_schematic_probes_keep_their_names(tmp_path):
    probes = command.steering_probes(steering_netlist(tmp_path / "cells.spice", extracted=False))
    assert len(probes) == 10
    assert all(new == f"abs({old})" for old, new in probes.items())


def test_extracted_probes_follow_the_nets(tmp_path):
    probes = command.steering_probes(steering_netlist(tmp_path / "cells.spice", extracted=True))
    assert probes["@n.xch1.xdac.xsteer.xmsd0.nsg13_lv_nmos[ids]"] == "abs(@n.xch1.xdac.xsteer.x0.nsg13_lv_nmos[ids])"
    assert probes["@n.xch1.xdac.xsteer.xmsd1.nsg13_lv_nmos[ids]"] == "abs(@n.xch1.xdac.xsteer.x1.nsg13_lv_nmos[ids])"
    assert probes["@n.xch1.xdac.xsteer.xmsi6.nsg13_lv_nmos[ids]"] == "abs(@n.xch1.xdac.xsteer.x9.nsg13_lv_nmos[ids])"


def test_missing_switch_fails(tmp_path):
    path = tmp_path / "cells.spice"
    steering_netlist(path, extracted=True)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("X8 ")) + "\n")
    with pytest.raises(command.SimulationError):
        command.steering_probes(str(path))
