import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

# tests run against this work tree, also when pytest is started without -m
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

VDD = 1.2
EDGE = 50e-12


@pytest.fixture(scope="session")
def cases():
    """Folder of the raw files that ngspice writes from tests/cases/rawfile.sp.

    Waveforms are not kept in the repository, so the deck runs once a session, and only
    when a test asks for its files. A missing ngspice or a failed run errors every such test.
    """
    folder = Path(tempfile.mkdtemp(prefix="elerin-cases-"))
    try:
        shutil.copy(Path(__file__).parent / "cases" / "rawfile.sp", folder)
        subprocess.run(["ngspice", "-b", "rawfile.sp"], cwd=folder, check=True, capture_output=True,
                       timeout=60)
        yield folder
    finally:
        shutil.rmtree(folder, ignore_errors=True)


@pytest.fixture
def tmp_path():
    # in place of pytest's own, which keeps the folders of the last three sessions
    with tempfile.TemporaryDirectory(prefix="elerin-test-") as folder:
        yield Path(folder)


def write_raw(path, vectors, *, ascii=False):
    """Write {name: array} as ngspice's `write` command does, first vector as the scale."""
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    kinds = {"time": "time", "v": "voltage", "i": "current"}
    header = [
        "Title: elerin test record",
        "Date: Thu Jan  1 00:00:00  1970",
        "Command: ngspice-45",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table)}",
        "Variables:",
    ]
    header += [
        f"\t{i}\t{name}\t{kinds.get(name, kinds.get(name[:1].lower(), 'voltage'))}"
        for i, name in enumerate(names)
    ]

    if ascii:
        lines = header + ["Values:"]
        for i, row in enumerate(table):
            lines.append(f" {i}\t{row[0]:.15e}")
            lines += [f"\t{value:.15e}" for value in row[1:]]
            lines.append("")
        Path(path).write_text("\n".join(lines) + "\n")
    else:
        Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    return Path(path)


def truncate(path, keep):
    """Keep only the first `keep` of a file's bytes, as a killed run leaves it."""
    data = Path(path).read_bytes()
    Path(path).write_bytes(data[: int(keep * len(data))])
    return Path(path)


def logic(t, rises, falls, vdd=VDD, edge=EDGE):
    """Logic waveform high from each rise to its fall (50% instants), with linear edges."""
    x = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        i, j = np.searchsorted(t, [rise - edge, fall + edge])
        span = t[i:j]
        up = np.clip((span - rise) / edge + 0.5, 0, 1)
        down = np.clip((fall - span) / edge + 0.5, 0, 1)
        x[i:j] += vdd * up * down
    return x


def integrator(t, rises, falls, targets, start, tau):
    """Output that settles exponentially toward each target while active and holds otherwise."""
    v = np.full_like(t, start)
    held = start
    for rise, fall, target in zip(rises, falls, targets):
        i, j, k = np.searchsorted(t, [rise, fall, np.inf])
        v[i:j] = target + (held - target) * np.exp(-(t[i:j] - rise) / tau)
        held = target + (held - target) * np.exp(-(fall - rise) / tau)
        v[j:k] = held
    return v
