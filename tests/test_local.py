# ---------------------------------------------------------------------------
# test_local.py    Local-loop margin on a stand-in and on damaged sweeps
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from davit import benches, corners, local, ngspice

from test_benches import standin

ROOT = Path(__file__).resolve().parent.parent
CORNER = corners.corner("tt_3v3_27")

# Bench elements the known answers depend on
LOAD_RATIO = 5 / 5.7
SERVO_GAIN = 100

# Stand-in loops, T = gain/((1 + s/pole1)(1 + s/pole2)) at each break
POLES = {"gp": (20e6, 100e6), "gn": (30e6, 60e6)}
GAINS = {"rest": 4, "rise": 8}
GP_WORSE = {"gp": 32, "gn": 16}
GN_WORSE = {"gp": 16, "gn": 32}
OUT_GM = 300e-6


def loop_gain(frequency, gain, pole1, pole2):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def least_distance(gain, pole1, pole2):
    """(least |1 + T|, its frequency) over the bench's sweep, on a grid fine enough to need no fit."""
    frequency = np.logspace(6, 10, 1_000_001)
    distance = np.abs(1 + loop_gain(frequency, gain, pole1, pole2))
    index = int(np.argmin(distance))
    return float(distance[index]), float(frequency[index])


def crossing(gain, pole1, pole2):
    """(frequency, phase margin in degrees) where |T| falls through 1."""
    low, high = 1e6, 1e10
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(middle, gain, pole1, pole2)) > 1 else (low, middle)
    return low, 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2))


def gains(fall):
    """{(state, gate): gain} with the falling state's gains given."""
    return {(state, gate): GAINS.get(state) or fall[gate] for state in local.STATES for gate in local.GATES}


def standin_params(fall):
    params = {f"{gate}_gain_{state}": gain for (state, gate), gain in gains(fall).items()}
    for gate, (pole1, pole2) in POLES.items():
        params |= {f"{gate}_pole1": pole1, f"{gate}_pole2": pole2}
    return params | {"out_gm": OUT_GM}


def local_bench(folder, fall):
    """Run the bench on the stand-in and return its folder of sweeps."""
    deck = benches.deck("local", standin("local"), CORNER, params=standin_params(fall))
    # The deck writes its sweeps and prints no figure of its own.
    with pytest.raises(ngspice.NoFigures):
        ngspice.run(deck, folder, "local")
    return folder


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    return local_bench(tmp_path_factory.mktemp("local"), GP_WORSE)


# ---------------------------------------------------------------------------
# The bench on the stand-in
# ---------------------------------------------------------------------------

def test_every_loop_has_its_known_margin_and_crossing(sweeps):
    loops = local.measure(sweeps)
    assert [(loop.state, loop.gate) for loop in loops] == list(gains(GP_WORSE))
    for loop in loops:
        gain = gains(GP_WORSE)[loop.state, loop.gate]
        poles = POLES[loop.gate]
        margin, frequency = least_distance(gain, *poles)

        # Half or twice the gain, or the loop's sign turned, moves the margin
        # well beyond the tolerance.
        assert min(abs(least_distance(factor * gain, *poles)[0] - margin) for factor in (0.5, 2)) > 0.05
        frequencies = np.logspace(6, 10, 100_001)
        assert np.min(np.abs(1 - loop_gain(frequencies, gain, *poles))) > margin + 0.15

        assert loop.margin == pytest.approx(margin, rel=2e-3), loop.name
        assert loop.margin_frequency == pytest.approx(frequency, rel=0.01), loop.name
        unity, phase_margin = crossing(gain, *poles)
        assert len(loop.crossings) == 1, loop.name
        assert loop.crossings[0][0] == pytest.approx(unity, rel=2e-3), loop.name
        assert loop.crossings[0][1] == pytest.approx(phase_margin, abs=0.3), loop.name


def test_servo_sets_the_slewing_current(sweeps):
    # The stand-in drives OUT with out_gm times INP - INN, which the servo
    # shares among both Miller sources and the load, less the hundredth of
    # each Miller current that it leaves in the inductor.
    log = (sweeps / "local.log").read_text()
    found = {state: float(value) for state, value in re.findall(r"(?m)^(\w+): (\S+) uA in each Miller", log)}
    expected = 1e6 * OUT_GM / (2 + LOAD_RATIO - 1 / SERVO_GAIN)
    assert found == pytest.approx({"rest": 0.0, "fall": -expected, "rise": expected}, abs=1e-3)


@pytest.mark.parametrize("fall, worst", [(GP_WORSE, "gp"), (GN_WORSE, "gn")])
def test_worst_break_is_picked_in_either_order(tmp_path, capsys, fall, worst):
    margins = {gate: least_distance(fall[gate], *POLES[gate])[0] for gate in local.GATES}
    assert min(margins, key=margins.get) == worst
    # The falling slew is the worst state at both breaks.
    for gate in local.GATES:
        assert margins[gate] < least_distance(max(GAINS.values()), *POLES[gate])[0] - 0.1

    assert local.main([str(local_bench(tmp_path, fall))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 8
    assert lines[-2] == f"worst: fall {worst}"
    name, value = lines[-1].split(" = ")
    assert name == "local_margin"
    assert float(value) == pytest.approx(margins[worst], rel=2e-3)


def test_command_reads_the_signoff_folder(sweeps):
    environment = dict(os.environ, SIGNOFF_DIR=str(sweeps))
    result = subprocess.run([sys.executable, "-m", "davit.local"], capture_output=True, text=True, cwd=ROOT,
                            env=environment)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1].startswith("local_margin = ")


def test_command_with_a_missing_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "davit.local", str(tmp_path / "absent")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert result.stderr.startswith("local: ") and "not a folder" in result.stderr


# ---------------------------------------------------------------------------
# The measurement on arrays
# ---------------------------------------------------------------------------

def test_narrow_dip_is_placed_between_points():
    # Three poles at 10, 100 and 300 MHz and a gain of 50 leave a dip about
    # 4 % wide, on the bench's grid of 200 points a decade.
    def three_pole(frequency):
        s = 2j * np.pi * frequency
        return 50 / ((1 + s / (2 * np.pi * 10e6)) * (1 + s / (2 * np.pi * 100e6)) * (1 + s / (2 * np.pi * 300e6)))

    dense = np.logspace(6, 10, 2_000_001)
    distance = np.abs(1 + three_pole(dense))
    least, where = float(distance.min()), float(dense[np.argmin(distance)])
    grid = np.logspace(6, 10, 801)
    assert np.abs(1 + three_pole(grid)).min() > 1.03 * least

    margin, frequency = local.least_distance(grid, three_pole(grid))
    assert margin == pytest.approx(least, rel=5e-3)
    assert frequency == pytest.approx(where, rel=1e-3)


# ---------------------------------------------------------------------------
# Damaged sweeps
# ---------------------------------------------------------------------------

def remove(lines):
    return None


def garble(lines):
    words = lines[5].split()
    words[1] = "1.2.3e-4"
    return lines[:5] + [" ".join(words)] + lines[6:]


def swap_rows(lines):
    return lines[:10] + [lines[11], lines[10]] + lines[12:]


def cut_to_three_rows(lines):
    return lines[:3]


def cut_by_half(lines):
    return lines[:len(lines) // 2]


def empty(lines):
    return []


def not_a_number(lines):
    return lines[:7] + [lines[7].replace(lines[7].split()[2], "nan")] + lines[8:]


def swap_vectors(lines):
    return [lines[0].replace("v(xdut.gno)", "v(xdut.gnx)")] + lines[1:]


@pytest.mark.parametrize("damage, name, message", [
    (remove, "local_gn_current_rise", "cannot read"),
    (garble, "local_gp_voltage_fall", "line 6: garbled number"),
    (swap_rows, "local_gp_current_rest", "the frequencies do not rise"),
    (cut_to_three_rows, "local_gn_voltage_rest", "too few"),
    (cut_by_half, "local_gp_current_rise", "not swept at the same frequencies"),
    (cut_by_half, "local_gp_voltage_rise", "not swept at the same frequencies"),
    (empty, "local_gn_voltage_fall", "is empty"),
    (not_a_number, "local_gp_voltage_rest", "not finite"),
    (swap_vectors, "local_gn_voltage_rise", "was expected"),
])
def test_damaged_sweeps_fail(sweeps, tmp_path, capsys, damage, name, message):
    folder = tmp_path / "sweeps"
    shutil.copytree(sweeps, folder)
    path = folder / name
    lines = damage(path.read_text().splitlines())
    if lines is None:
        path.unlink()
    else:
        path.write_text("\n".join(lines) + "\n")
    assert local.main([str(folder)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("local: ") and message in error, error
