import numpy as np
import pytest

from conftest import VDD, logic, write_raw

from benches import test_mode as bench
from elerin import MeasurementError

PERIOD = 10e-9


def write_test_mode(folder, inject_cycles, failing=(), count=None, done_at=690.1e-9):
    cycles = 70
    t = np.arange(0, cycles * PERIOD, 20e-12)
    starts = PERIOD * np.arange(cycles)
    strobe = logic(t, starts + 0.2e-9, starts + 5.2e-9)
    inject = PERIOD * np.array(inject_cycles)
    tinj = logic(t, inject + 0.1e-9, inject + PERIOD - 0.1e-9)
    win_hi = np.zeros_like(t)
    for cycle in failing:
        rise = (cycle + 1) * PERIOD + 0.2e-9
        win_hi[(t > rise + 0.3e-9) & (t < rise + 4.98e-9)] = VDD
    count = len(failing) if count is None else count
    after = lambda level: np.where(t > done_at, level, 0.0)
    record = {"time": t, "v(xdut.strobe)": strobe, "v(tinj)": tinj, "v(win_hi)": win_hi,
              "v(win_lo)": np.zeros_like(t), "v(test_done)": after(VDD), "v(test_pass)": after(VDD * (count == 0))}
    for bit in range(6):
        record[f"v(fail{bit})"] = after(VDD * ((count >> bit) & 1))
    return write_raw(folder / "test_mode.raw", record)


SEQUENCE = list(range(5, 69, 2))


# the record

@pytest.mark.parametrize("failing", [(), (9, 21, 67)])
def test_judge_reads_the_sequencer_and_the_window(tmp_path, failing):
    figures = bench.judge(write_test_mode(tmp_path, SEQUENCE, failing), VDD)
    assert figures["injections"] == 32
    assert figures["failures"] == figures["window_failures"] == len(failing)
    assert figures["test_pass"] == (not failing)
    assert figures["count_mismatch"] == 0
    assert abs(figures["test_done_ns"] - 690.1) < 0.1


def test_judge_sequencer_count_against_the_window(tmp_path):
    figures = bench.judge(write_test_mode(tmp_path, SEQUENCE, (9, 21), count=3), VDD)
    assert (figures["failures"], figures["window_failures"], figures["count_mismatch"]) == (3, 2, 1)


@pytest.mark.parametrize("inject_cycles", [SEQUENCE[:-1], sorted(SEQUENCE + [66])])
def test_other_than_32_injections_fail(tmp_path, inject_cycles):
    with pytest.raises(MeasurementError, match="injections"):
        bench.judge(write_test_mode(tmp_path, inject_cycles), VDD)


def test_record_without_test_done_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bench.judge(write_test_mode(tmp_path, SEQUENCE, done_at=800e-9), VDD)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bench.judge(tmp_path / "test_mode.raw", VDD)


# the deck

@pytest.fixture
def corner(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return netlist


def includes(text):
    return [line.split(maxsplit=1)[1] for line in text.splitlines() if line.startswith(".include")]


def test_deck_leaves_out_the_cells_of_the_netlist(corner):
    corner.write_text(".subckt elerin_int1 inp inn\n.ends\n.subckt elerin_ringamp vg out\n.ends\n")
    text = bench.deck({"flop_rise_delay": 1e-10})
    lines = text.splitlines()
    assert lines[0] == bench.DECK.read_text().splitlines()[0]
    found = includes(text)
    assert found[:2] == ["/corner/header.spice", str(corner)]
    assert str(bench.ROOT / "spice/elerin_int1.spice") not in found
    assert str(bench.ROOT / "spice/elerin_ringamp.spice") not in found
    assert str(bench.ROOT / "spice/elerin_int2.spice") in found
    assert str(bench.ROOT / "benches/filter_fixture.inc") in found
    assert lines[3] == ".param flop_rise_delay=1e-10"
    assert "$ROOT" not in text


def test_deck_on_a_netlist_of_other_cells_includes_the_integrator(corner):
    corner.write_text(".subckt elerin_ringamp vg out\n.ends\n")
    found = includes(bench.deck({}))
    assert str(bench.ROOT / "spice/elerin_int1.spice") in found
    assert str(bench.ROOT / "spice/elerin_tgate.spice") in found


def test_deck_names_every_flop_parameter_it_uses(corner):
    corner.write_text("")
    timing = {name: 1e-10 for name in ("flop_rise_delay", "flop_fall_delay", "flop_rise_ramp", "flop_fall_ramp")}
    text = bench.deck(timing)
    body = "\n".join(text.splitlines()[4:])
    assert all("{" + name + "}" in body for name in timing)


def test_deck_without_a_title_fails(corner, tmp_path, monkeypatch):
    corner.write_text("")
    deck = tmp_path / "test_mode.sp"
    deck.write_text(".include spice/elerin.spice\n.control\ntran 1n 10n\n.endc\n")
    monkeypatch.setattr(bench, "DECK", deck)
    with pytest.raises(MeasurementError):
        bench.deck({})


# the flops, from the kit's Liberty

def test_flop_timing_follows_the_process():
    fast, fast_arc = bench.flop_timing("ff")
    typical, typical_arc = bench.flop_timing("tt")
    slow, slow_arc = bench.flop_timing("ss")
    assert 150e-12 < fast_arc["cell_fall"] < fast_arc["cell_rise"] < 200e-12
    assert fast_arc["cell_rise"] < typical_arc["cell_rise"] < slow_arc["cell_rise"]
    for timing, arc in ((fast, fast_arc), (typical, typical_arc), (slow, slow_arc)):
        for edge in ("rise", "fall"):
            assert timing[f"flop_{edge}_delay"] + timing[f"flop_{edge}_ramp"] / 2 == pytest.approx(arc[f"cell_{edge}"])
            assert timing[f"flop_{edge}_ramp"] == pytest.approx(arc[f"{edge}_transition"] / 0.6)


def test_flop_timing_of_an_unknown_process_fails():
    with pytest.raises(MeasurementError):
        bench.flop_timing("sf")
