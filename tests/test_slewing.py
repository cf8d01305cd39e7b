# ---------------------------------------------------------------------------
# test_slewing.py    Travel and hold of large steps, on stand-ins and arrays
# ---------------------------------------------------------------------------

import functools
import math

import numpy as np
import pytest

from davit import benches, corners, ngspice, slewing
from davit.raw import RawError, read_raw

from test_benches import EDGE, ringing_error, standin

CORNER = corners.corner("tt_3v3_27")
STEPS, KICKS = 10, 3


def slewing_bench(folder, top, **params):
    """The steps and kicks of the slewing bench on a stand-in."""
    deck = benches.deck("slewing", standin(top), CORNER, params=params or None)
    # The deck writes its waveforms and prints no figure of its own.
    with pytest.raises(ngspice.NoFigures):
        ngspice.run(deck, folder, "slewing")
    return slewing.measure(read_raw(folder / "slewing.raw"), STEPS, KICKS)


def hold_end(event):
    """Time from the start of a step's edge to the next move, 401 or 601 ns."""
    return round(event.hold_end - event.start, 9)


@functools.cache
def ringing_travel(frequency, damping, end):
    """Travel of the second-order response to a unit linear edge until the hold ends, over the step."""
    times = np.arange(EDGE, end, 0.01e-9)
    errors = np.array([ringing_error(time, frequency, damping) for time in times])
    # The error is the input less the output, and the output only rises
    # during the edge, from zero to 1 - error.
    return (1 - errors[0]) + float(np.sum(np.abs(np.diff(errors))))


def ringing_hold(frequency, damping, end):
    """Peak-to-peak of the same response over the last 200 ns of the hold."""
    times = np.arange(end - 200e-9, end, 0.01e-9)
    errors = [ringing_error(time, frequency, damping) for time in times]
    return max(errors) - min(errors)


# ---------------------------------------------------------------------------
# The bench on stand-ins
# ---------------------------------------------------------------------------

def exponential_hold(tau, end):
    """Peak-to-peak over the last 200 ns of the hold of a single pole's response to a unit linear edge."""
    scale = tau / EDGE * math.expm1(EDGE / tau)
    return scale * (math.exp(-(end - 200e-9) / tau) - math.exp(-end / tau))


def test_exponential_steps_travel_once(tmp_path):
    tau = 20e-9
    found = slewing_bench(tmp_path, "slew", tau_rise=tau, tau_fall=tau)
    steps = [event for event in found if event.kind == "step"]
    assert len(steps) == STEPS
    sizes = sorted(round(abs(event.after - event.before), 3) for event in steps)
    assert sizes == [1.0] * 6 + [2.0] * 2 + [round(CORNER.vdd - 0.4, 3)] * 2
    for event in steps:
        assert event.ratio == pytest.approx(1.0, abs=2e-3), event.name
        size = abs(event.after - event.before)
        assert event.hold_pp == pytest.approx(size * exponential_hold(tau, hold_end(event)), rel=0.02), event.name
    # OUT is a source in the stand-in, so a kick cannot move it; what is left
    # is the tail of the ramp before it, a few nanovolts.
    for event in found:
        if event.kind == "kick":
            assert event.hold_pp == pytest.approx(0.0, abs=1e-7)


# At 20 MHz a damping of 0.5 leaves each ramp's ring below 0.2 % by the next
# step, so the travel is that of a step from rest; at 0.25 the ramps' rings
# are still a few millivolts when the next step begins, hence the wider
# tolerance.
@pytest.mark.parametrize("damping, tolerance", [(0.5, 2e-3), (0.25, 1e-2)])
def test_ringing_steps_travel_their_known_excess(tmp_path, damping, tolerance):
    frequency = 20e6
    found = slewing_bench(tmp_path, "ringing", ring_freq=frequency, ring_damping=damping)
    steps = [event for event in found if event.kind == "step"]
    assert {event.after > event.before for event in steps} == {True, False}
    assert sorted({hold_end(event) for event in steps}) == [401e-9, 601e-9]
    for event in steps:
        travel = ringing_travel(frequency, damping, hold_end(event))
        assert travel > 1.3
        assert event.ratio == pytest.approx(travel, rel=tolerance), event.name
    if damping == 0.25:
        for event in steps:
            size = abs(event.after - event.before)
            hold = ringing_hold(frequency, damping, hold_end(event))
            assert event.hold_pp == pytest.approx(hold * size, rel=0.1, abs=20e-6), event.name


# ---------------------------------------------------------------------------
# The measurement on arrays
# ---------------------------------------------------------------------------

DT = 0.1e-9


def waveforms(events, stop, rings=(), tails=()):
    """Source, output and kick current for (kind, start, level) events.

    A step moves the source to level in 1 ns, a ramp in 100 ns, and a kick
    drives ten cycles of 3 mA at 200 MHz into OUT. rings are (start,
    amplitude) of decaying 200 MHz rings on OUT, tails (start, end,
    amplitude) of sustained ones.
    """
    time = np.arange(0, stop, DT)
    source = np.full_like(time, 0.2)
    current = np.zeros_like(time)
    level = 0.2
    for kind, start, target in events:
        if kind == "kick":
            burst = (time >= start) & (time < start + 50e-9)
            current[burst] = 3e-3 * np.sin(2 * math.pi * 200e6 * (time[burst] - start))
            continue
        edge = 1e-9 if kind == "step" else 100e-9
        moving = np.clip((time - start) / edge, 0, 1)
        after = time >= start
        source[after] = level + (target - level) * moving[after]
        level = target
    out = source.copy()
    for start, amplitude in rings:
        after = time >= start
        out[after] += amplitude * np.exp(-(time[after] - start) / 50e-9) * np.sin(2 * math.pi * 200e6 * (time[after] - start))
    for start, end, amplitude in tails:
        during = (time >= start) & (time < end)
        out[during] += amplitude * np.sin(2 * math.pi * 200e6 * (time[during] - start))
    return {"time": time, "v(out)": out, "v(src)": source, "i(vkick)": current}


TWO_STEPS = [("step", 100e-9, 1.2), ("step", 600e-9, 0.2)]
STEPS_AND_KICK = TWO_STEPS + [("kick", 1100e-9, None)]


@pytest.mark.parametrize("first, second, worst", [(0.2, 0.05, "rise"), (0.05, 0.2, "fall")])
def test_worst_travel_and_hold_in_either_order(first, second, worst):
    vectors = waveforms(STEPS_AND_KICK, 1.6e-6, rings=[(100e-9, first), (600e-9, second)],
                        tails=[(100e-9, 600e-9, first * 1e-3), (600e-9, 1100e-9, second * 1e-3)])
    lines = slewing.report(slewing.measure(vectors, 2, 1))
    assert lines[-6].startswith(f"worst travel: {worst}")
    assert lines[-5].startswith(f"worst hold: {worst}")


def test_sustained_ring_after_a_kick_is_its_peak_to_peak():
    amplitude = 0.4e-3
    events = [("step", 100e-9, 1.2), ("kick", 600e-9, None), ("kick", 1100e-9, None)]
    vectors = waveforms(events, 1.6e-6, tails=[(1100e-9, 1.6e-6, amplitude)])
    found = slewing.measure(vectors, 1, 2)
    figures = dict(line.split(" = ") for line in slewing.report(found) if " = " in line)
    # The 0.1 ns samples miss the peaks of a 5 ns period by up to 0.2 %.
    assert float(figures["kick_pp_mv"]) == pytest.approx(2e3 * amplitude, rel=5e-3)
    assert float(figures["travel_ratio"]) == pytest.approx(1.0, abs=1e-9)
    assert [event.name for event in found if event.kind == "kick"] == ["kick at 1.20 V"] * 2


def test_ramps_are_neither_steps_nor_kicks():
    events = [("ramp", 100e-9, 1.2), ("step", 500e-9, 2.2)]
    found = slewing.measure(waveforms(events, 1e-6), 1, 0)
    assert [event.name for event in found] == ["rise 1.20 V to 2.20 V"]


@pytest.mark.parametrize("steps, kicks", [(3, 1), (1, 1), (2, 0), (2, 2)])
def test_other_counts_fail(steps, kicks):
    with pytest.raises(slewing.SlewingError, match="expected"):
        slewing.measure(waveforms(STEPS_AND_KICK, 1.6e-6), steps, kicks)


def test_short_hold_fails():
    events = [("step", 100e-9, 1.2), ("step", 400e-9, 0.2)]
    with pytest.raises(slewing.SlewingError, match="held"):
        slewing.measure(waveforms(events, 1.2e-6), 2, 0)


@pytest.mark.parametrize("name", ["v(out)", "v(src)", "i(vkick)", "time"])
def test_missing_vector_fails(name):
    vectors = waveforms(TWO_STEPS, 1.2e-6)
    del vectors[name]
    with pytest.raises(slewing.SlewingError, match="lack"):
        slewing.measure(vectors, 2, 0)


def test_value_that_is_not_finite_fails():
    vectors = waveforms(TWO_STEPS, 1.2e-6)
    vectors["v(out)"][5000] = math.nan
    with pytest.raises(slewing.SlewingError, match="finite"):
        slewing.measure(vectors, 2, 0)


def test_kicks_are_required_by_the_bench():
    with pytest.raises(slewing.SlewingError, match="kick"):
        slewing.report(slewing.measure(waveforms(TWO_STEPS, 1.2e-6), 2, 0))


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "slewing.raw"
    raw.write_bytes(b"Title: slewing\nNo. Variables: 4\nNo. Points: x\nVariables:\nValues:\n0 1 2\n")
    with pytest.raises(RawError):
        read_raw(raw)
    assert slewing.main([str(raw), "--steps", "10", "--kicks", "3"]) == 1


def test_missing_raw_fails(tmp_path):
    assert slewing.main([str(tmp_path / "slewing.raw"), "--steps", "10", "--kicks", "3"]) == 1
