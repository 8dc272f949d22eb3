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
