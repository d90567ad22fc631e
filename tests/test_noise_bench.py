import pytest

from benches import noise as bench
from elerin import MeasurementError
from elerin import noise


def ringamp(tmp_path, old="", new=""):
    text = (bench.ROOT / "spice/elerin_ringamp.spice").read_text()
    assert old in text
    path = tmp_path / "elerin_ringamp.spice"
    path.write_text(text.replace(old, new))
    return noise.read_subckt("elerin_ringamp", path)


def test_held_nets_of_the_ring_amplifier(tmp_path):
    held = bench.held_nets(ringamp(tmp_path))
    assert {net: level for net, (level, _) in held.items()} == {
        "a0": "a1", "in2p": "vbp", "in2n": "vbn", "fin": "vfn"}
    assert sorted(held["fin"][1]) == ["xfsn", "xfsp"]


def test_net_reset_to_two_levels_raises(tmp_path):
    amplifier = ringamp(tmp_path, "xsetpp in2p rstb vbp vdd", "xsetpp in2p rstb vbn vdd")
    with pytest.raises(MeasurementError, match="in2p"):
        bench.held_nets(amplifier)


def test_driven_net_is_not_held(tmp_path):
    held = bench.held_nets(ringamp(tmp_path))
    assert not {"a1", "gp", "gn", "fo", "vfn"} & set(held)
