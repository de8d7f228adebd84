import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import clockgen
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

VIN, VHI, VNEG = 2.2, 4.4, -2.0
RAMP = 2e-9
PHASE = 40e-9
ON_DELAY = 5e-9
SEQUENCE = ["p1", "p2", "p1", "p3"] * 3
CLOSED_IN = {"p1": ("g1p", "g1n", "g4"), "p2": ("g2", "g5"), "p3": ("g3", "g6")}

# A turn-on starts 5 ns after its phase edge and a turn-off at the edge. With 2 ns ramps each gate crosses 10% of
# its swing 0.2 ns into a turn-on and 1.8 ns into a turn-off, so every gap between phases is 3.4 ns.
BASE_GAP_NS = 3.4


def ramp_wave(time, intervals):
    """0 to 1 drive: ramps of RAMP seconds up from each start and down from each end."""
    wave = np.zeros_like(time)
    for start, end in intervals:
        up = np.clip((time - start) / RAMP, 0, 1)
        down = np.clip(1 - (time - end) / RAMP, 0, 1)
        wave = np.maximum(wave, np.minimum(up, down))
    return wave


def gate_file(path, shifts=(), vneg=VNEG):
    """Switch gate waveforms of P1, P2, P1, P3, ... Each shift is (gate, phase number, 'on' or 'off', seconds)
    and moves that gate's edge at the start or end of that phase."""
    moved = {(gate, index, edge): seconds for gate, index, edge, seconds in shifts}
    intervals = {gate: [] for gate in clockgen.GATES}
    for index, phase in enumerate(SEQUENCE):
        start, end = index * PHASE, (index + 1) * PHASE
        for gate in CLOSED_IN[phase]:
            on = -1.0 if index == 0 else start + ON_DELAY + moved.get((gate, index, "on"), 0.0)
            intervals[gate].append((on, end + moved.get((gate, index, "off"), 0.0)))

    time = np.arange(0, (len(SEQUENCE) + 0.5) * PHASE, 0.1e-9)
    flat = np.ones_like(time)
    rails = {"vin": VIN * flat, "vhi": VHI * flat + 0.05 * np.sin(2 * np.pi * time / 70e-9), "vneg": vneg * flat,
             "vss": 0 * flat}
    columns = dict(rails)
    for gate, (off, on) in clockgen.GATES.items():
        columns[gate] = rails[off] + (rails[on] - rails[off]) * ramp_wave(time, intervals[gate])

    names = [*clockgen.RAILS, *clockgen.GATES]
    lines = [" ".join(["time", *(f"v({name})" for name in names)])]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *(columns[name] for name in names))]
    path.write_text("\n".join(lines) + "\n")
    return path


def smallest_ns(path, after=0.0):
    return min(clockgen.switch_gaps(path, after).values()) * 1e9


# KNOWN ANSWERS

def test_every_pair_sees_the_base_gap(tmp_path):
    found = clockgen.switch_gaps(gate_file(tmp_path / "g.txt"), 0.0)
    assert set(found) == {f"{first}/{second}" for first, second in clockgen.CONFLICTS}
    for pair in ("s1/s2", "s1/s5", "s2/s4", "s4/s5", "s1/s3", "s1/s6", "s3/s4", "s4/s6"):
        assert found[pair] * 1e9 == pytest.approx(BASE_GAP_NS, abs=0.01)
    # S2 and S3 never follow each other directly: a P1 lies between them
    assert found["s2/s3"] * 1e9 == pytest.approx(PHASE * 1e9 + BASE_GAP_NS, abs=0.01)


def test_early_s5_gate_sets_the_gap(tmp_path):
    path = gate_file(tmp_path / "g.txt", [("g5", 5, "on", -2.0e-9)])
    found = clockgen.switch_gaps(path, 0.0)
    assert found["s1/s5"] * 1e9 == pytest.approx(1.4, abs=0.01)
    assert found["s4/s5"] * 1e9 == pytest.approx(1.4, abs=0.01)
    assert found["s1/s3"] * 1e9 == pytest.approx(BASE_GAP_NS, abs=0.01)


def test_late_s1_nmos_alone_sets_the_gap(tmp_path):
    # G1P leaves on time; S1 stays on through G1N, so the gap is taken from G1N
    path = gate_file(tmp_path / "g.txt", [("g1n", 4, "off", 1.0e-9)])
    found = clockgen.switch_gaps(path, 0.0)
    assert found["s1/s2"] * 1e9 == pytest.approx(2.4, abs=0.01)
    assert found["s1/s5"] * 1e9 == pytest.approx(2.4, abs=0.01)


def test_s4_gate_is_judged_against_vneg(tmp_path):
    # Taken from ground instead of VNEG, the early G4 would cross its level 0.86 ns later and read 2.76 ns
    path = gate_file(tmp_path / "g.txt", [("g4", 8, "on", -1.5e-9)])
    assert clockgen.switch_gaps(path, 0.0)["s3/s4"] * 1e9 == pytest.approx(1.9, abs=0.01)


def test_vneg_at_ground_still_measures(tmp_path):
    path = gate_file(tmp_path / "g.txt", [("g6", 3, "on", -1.0e-9)], vneg=0.0)
    assert smallest_ns(path) == pytest.approx(2.4, abs=0.01)


def test_overlap_gives_negative_gap(tmp_path):
    path = gate_file(tmp_path / "g.txt", [("g3", 3, "on", -9.0e-9)])
    assert smallest_ns(path) == pytest.approx(BASE_GAP_NS - 9.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(1.0e-9, 2.0e-9), (2.0e-9, 1.0e-9)])
def test_smallest_of_two_pairs_in_either_order(tmp_path, first, second):
    # s1/s5 at the P1-to-P2 edge and s3/s4 at the P3-to-P1 edge, each cut by its own shift
    path = gate_file(tmp_path / "g.txt", [("g5", 1, "on", -first), ("g4", 4, "on", -second)])
    found = clockgen.switch_gaps(path, 0.0)
    assert found["s1/s5"] * 1e9 == pytest.approx(BASE_GAP_NS - first * 1e9, abs=0.01)
    assert found["s3/s4"] * 1e9 == pytest.approx(BASE_GAP_NS - second * 1e9, abs=0.01)
    assert smallest_ns(path) == pytest.approx(BASE_GAP_NS - 2.0, abs=0.01)


def test_turn_ons_before_the_window_are_left_out(tmp_path):
    path = gate_file(tmp_path / "g.txt", [("g5", 1, "on", -2.0e-9)])
    assert smallest_ns(path) == pytest.approx(1.4, abs=0.01)
    assert smallest_ns(path, after=100e-9) == pytest.approx(BASE_GAP_NS, abs=0.01)


# BAD INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="No such file"):
        clockgen.switch_gaps(tmp_path / "absent.txt", 0.0)


def test_garbled_file_fails():
    with pytest.raises(MeasureError, match="not numbers"):
        clockgen.switch_gaps(CASES / "switch_gates_garbled.txt", 0.0)


def test_missing_gate_column_fails():
    with pytest.raises(MeasureError, match="9 columns, expected 10"):
        clockgen.switch_gaps(CASES / "switch_gates_no_g6.txt", 0.0)


def test_gate_that_never_switches_fails(tmp_path):
    path = gate_file(tmp_path / "g.txt")
    lines = path.read_text().split("\n")
    column = 1 + [*clockgen.RAILS, *clockgen.GATES].index("g6")
    for index in range(1, len(lines) - 1):
        words = lines[index].split()
        words[column] = f"{VNEG:.9e}"
        lines[index] = " ".join(words)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="s6 turns on fewer than twice"):
        clockgen.switch_gaps(path, 0.0)


def test_collapsed_rail_fails(tmp_path):
    path = gate_file(tmp_path / "g.txt", vneg=VIN - 0.2)
    with pytest.raises(MeasureError, match="come within"):
        clockgen.switch_gaps(path, 0.0)


def test_command_fails_without_the_gate_file(tmp_path):
    shutil.copy(CASES / "phases_clean.txt", tmp_path / "clockgen.txt")
    done = subprocess.run([sys.executable, "-m", "measure.clockgen", "--after", "0"], cwd=ROOT, capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0 and "switch_gates.txt" in done.stderr
