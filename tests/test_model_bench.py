import pytest

from benches import model as bench
from elerin import MeasurementError


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")


def test_step_deck_runs_once_on_the_corner(corner):
    lines = bench.step_deck().splitlines()
    assert lines[0] == bench.STEP_DECK.read_text().splitlines()[0]
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    includes = [line for line in lines if line.startswith(".include")]
    assert includes[2:] == [f".include {bench.ROOT / 'spice/elerin_int1.spice'}"]
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert not any(line.strip().startswith(("alterparam", "reset", "shell", "source", "if", "rusage"))
                   for line in lines)
    assert lines[-2].startswith("write integrator_step.raw")
    assert lines[-1] == ".endc"


def test_step_deck_without_the_integrator_fails(corner, tmp_path, monkeypatch):
    deck = tmp_path / "integrator_step.sp"
    deck.write_text("title\n.include spice/elerin_bias.spice\n.control\ntran 1n 10n\n"
                    "write integrator_step.raw v(a)\n.endc\n")
    monkeypatch.setattr(bench, "STEP_DECK", deck)
    with pytest.raises(MeasurementError):
        bench.step_deck()


def test_step_deck_without_a_title_fails(corner, tmp_path, monkeypatch):
    deck = tmp_path / "integrator_step.sp"
    deck.write_text(".include spice/elerin_int1.spice\n.control\nwrite integrator_step.raw v(a)\n.endc\n")
    monkeypatch.setattr(bench, "STEP_DECK", deck)
    with pytest.raises(MeasurementError):
        bench.step_deck()
