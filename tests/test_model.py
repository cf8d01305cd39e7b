# ---------------------------------------------------------------------------
# test_model.py    Model parameter extraction and the Verilog-A model
# ---------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from davit import model, ngspice
from davit.model import ModelError
from davit.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "davit_rail.va"
CASES = Path(__file__).parent / "cases"


# ---------------------------------------------------------------------------
# Known waveforms
# ---------------------------------------------------------------------------

def time_axis(step=0.2e-9):
    return numpy.arange(0, model.STEP_END + step / 2, step)


def slewed(time, rate, low=1.0, high=2.0, tau=None):
    """1 V up at 1 us and down at 2 us, slewing at rate, with an exponential tail if tau is given."""
    value = numpy.full_like(time, low)
    for start, begin, end in ((model.STEP_UP, low, high), (model.STEP_DOWN, high, low)):
        inside = time >= start
        elapsed = time[inside] - start
        sign = 1 if end > begin else -1
        if tau is None:
            value[inside] = begin + sign * numpy.minimum(rate * elapsed, abs(end - begin))
        else:
            value[inside] = end - (end - begin) * numpy.exp(-elapsed / tau)
    return value


@pytest.mark.parametrize("rise, fall", [(10e6, 20e6), (20e6, 10e6)])
def test_slew_rate_each_direction(rise, fall):
    time = time_axis()
    value = slewed(time, rise)
    falling = slewed(time, fall)
    assert model.slew_rate(time, value, model.STEP_UP, model.STEP_DOWN) == pytest.approx(rise, rel=0.01)
    assert model.slew_rate(time, falling, model.STEP_DOWN, model.STEP_END) == pytest.approx(fall, rel=0.01)


def test_slew_rate_is_a_magnitude_in_both_directions():
    time = time_axis()
    value = slewed(time, 10e6)
    assert model.slews(time, value) == {"rise": pytest.approx(10e6, rel=0.01), "fall": pytest.approx(10e6, rel=0.01)}


@pytest.mark.parametrize("tau", [10e-9, 25e-9])
def test_settling_of_a_single_pole(tau):
    time = time_axis()
    value = slewed(time, None, tau=tau)
    expected = tau * math.log(1 / model.BAND)
    found = model.settling(time, value)
    assert found["rise"] == pytest.approx(expected, rel=0.01)
    assert found["fall"] == pytest.approx(expected, rel=0.01)


def test_settling_counts_a_late_excursion():
    time = time_axis()
    value = slewed(time, None, tau=10e-9)
    late = (time > model.STEP_UP + 300e-9) & (time < model.STEP_UP + 310e-9)
    value[late] += 2e-3
    assert model.settling(time, value)["rise"] == pytest.approx(310e-9, abs=1e-9)


def test_a_step_that_never_settles_fails():
    time = time_axis()
    value = slewed(time, None, tau=300e-9)
    with pytest.raises(ModelError, match="does not settle"):
        model.settling(time, value)


def test_a_flat_waveform_has_no_step():
    time = time_axis()
    with pytest.raises(ModelError):
        model.settling(time, numpy.full_like(time, 1.5))


def test_overshoot_in_the_direction_of_each_step():
    time = time_axis()
    value = slewed(time, 10e6)
    bump = (time > model.STEP_UP + 150e-9) & (time < model.STEP_UP + 160e-9)
    dip = (time > model.STEP_DOWN + 150e-9) & (time < model.STEP_DOWN + 160e-9)
    value[bump] += 20e-3
    value[dip] -= 5e-3
    assert model.overshoot(time, value, model.STEP_UP, model.STEP_DOWN) == pytest.approx(20e-3)
    assert model.overshoot(time, value, model.STEP_DOWN, model.STEP_END) == pytest.approx(5e-3)


def test_an_undershoot_is_no_overshoot():
    time = time_axis()
    value = slewed(time, 10e6)
    value[(time > model.STEP_UP + 150e-9) & (time < model.STEP_UP + 160e-9)] -= 20e-3
    assert model.overshoot(time, value, model.STEP_UP, model.STEP_DOWN) == 0


# ---------------------------------------------------------------------------
# Known loop gains and sweeps
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ft, mirror, pole", [(10e6, 20e6, 500e6), (20e6, 10e6, 200e6)])
def test_loop_fit_finds_bandwidth_doublet_and_pole(ft, mirror, pole):
    frequency = numpy.logspace(0, 10, 2001)
    # a dominant pole at 30 Hz below the fitted band
    gain = model.loop_response(frequency, ft, mirror, pole) * (1j * frequency / 30) / (1 + 1j * frequency / 30)
    ugb = frequency[numpy.argmin(abs(abs(gain) - 1))]
    found = model.fit_loop(frequency, gain, ugb)
    assert found[0] == pytest.approx(ft, rel=0.02)
    assert found[1] == pytest.approx(mirror, rel=0.05)


def test_loop_fit_refuses_a_loop_it_cannot_describe():
    frequency = numpy.logspace(0, 10, 2001)
    gain = 10e6 / (1j * frequency) * numpy.exp(-1j * frequency / 5e6)
    with pytest.raises(ModelError, match="departs"):
        model.fit_loop(frequency, gain, 10e6)


def test_loop_fit_needs_points():
    with pytest.raises(ModelError, match="usable points"):
        model.fit_loop([1, 10, 100], [1e5, 1e4, 1e3], 10e6)


@pytest.mark.parametrize("on, width", [(1.1, 0.06), (0.7, 0.1)])
def test_turn_on_fit(on, width):
    level = numpy.arange(0.2, 2.8, 0.02)
    gm = 600e-6 * model.logistic((level - on) / width)
    found = model.fit_turn_on(level, gm)
    assert found == (pytest.approx(on, abs=0.005), pytest.approx(width, rel=0.05))


def test_turn_on_fit_refuses_a_pair_without_current():
    level = numpy.arange(0.2, 2.8, 0.02)
    with pytest.raises(ModelError):
        model.fit_turn_on(level, numpy.zeros_like(level))


def test_pair_bandwidths_separate_the_pairs():
    weights = {0: (0.1, 1.0), 1: (1.0, 0.05)}
    ftn, ftp = 9e6, 7e6
    ft = {0: 0.1 * ftn + ftp, 1: ftn + 0.05 * ftp}
    assert model.pair_bandwidths(weights, ft) == (pytest.approx(ftn), pytest.approx(ftp))


def test_supply_share_from_psrr():
    assert model.supply_share(50, 10e6, 100e3) == pytest.approx(100 * 10 ** -2.5)
    assert model.supply_share(56, 10e6, 100e3) < model.supply_share(50, 10e6, 100e3)


@pytest.mark.parametrize("slow", ["transistor", "model"])
def test_worst_error_in_both_orders(slow):
    transistor = {(0, "rise"): 100e-9, (1, "fall"): 120e-9}
    modelled = {(0, "rise"): 105e-9, (1, "fall"): 120e-9}
    if slow == "transistor":
        transistor, modelled = modelled, transistor
    error, key = model.worst_error(transistor, modelled)
    assert key == (0, "rise")
    assert error == pytest.approx(5 / (105 if slow == "transistor" else 100) * 100)


def test_worst_error_needs_the_same_steps():
    with pytest.raises(ModelError):
        model.worst_error({(0, "rise"): 1e-7}, {(1, "rise"): 1e-7})


# ---------------------------------------------------------------------------
# Offsets
# ---------------------------------------------------------------------------

def sweep_columns(error, stop=3.1):
    common = numpy.arange(0.2, stop + model.SWEEP_STEP / 2, model.SWEEP_STEP)
    return [common, common, common + error(common)]


def test_sweep_offsets_at_the_rails_and_mid_supply():
    found = model.sweep_offsets(sweep_columns(lambda common: 1e-6 * (common - 1) ** 2), 3.3)
    assert found[0] == pytest.approx(0.64e-6)
    assert found[0.5] == pytest.approx(0.4225e-6, rel=1e-3)
    assert found[1] == pytest.approx(4.41e-6)


def test_a_sweep_short_of_the_upper_rail_fails():
    with pytest.raises(ModelError, match="does not span"):
        model.sweep_offsets(sweep_columns(numpy.zeros_like, stop=2.5), 3.3)


# An affine model of the offset: the pairs' blend, vos_both where both conduct, and a gain term
BLEND = {0: (0.01, 0.99, 0.01), 0.5: (0.55, 0.45, 0.98), 1: (0.99, 0.01, 0.01)}
REST = {0: 3e-6, 0.5: 0.0, 1: -3e-6}


def affine_offset(values):
    return {level: sum(weight * values[name] for weight, name in zip(BLEND[level], model.OFFSETS)) + REST[level]
            for level in model.LEVELS}


def test_offsets_solved_to_the_transistors():
    present = {"vos_n": -3e-6, "vos_p": -45e-6, "vos_both": 0.0}
    probed = {name: affine_offset({**present, name: present[name] + model.OFFSET_PROBE}) for name in model.OFFSETS}
    target = {0: -44e-6, 0.5: -5e-6, 1: -2.7e-6}
    solved = model.solve_offsets(present, affine_offset(present), probed, target)
    assert affine_offset(solved) == {level: pytest.approx(value, abs=1e-12) for level, value in target.items()}


def test_offsets_fail_where_the_pairs_never_both_conduct():
    present = {"vos_n": 0.0, "vos_p": 0.0, "vos_both": 0.0}
    found = {level: 0.0 for level in model.LEVELS}
    probed = {name: {level: model.OFFSET_PROBE * (name != "vos_both") * 0.5 for level in model.LEVELS}
              for name in model.OFFSETS}
    with pytest.raises(ModelError, match="cannot separate"):
        model.solve_offsets(present, found, probed, {level: 1e-6 for level in model.LEVELS})


def test_offsets_fail_on_a_missing_transistor_figure():
    present = {"vos_n": 0.0, "vos_p": 0.0, "vos_both": 0.0}
    probed = {name: affine_offset({**present, name: model.OFFSET_PROBE}) for name in model.OFFSETS}
    with pytest.raises(ModelError, match="not finite"):
        model.solve_offsets(present, affine_offset(present), probed, {0: -44e-6, 0.5: math.nan, 1: -2.7e-6})


def test_an_offset_run_without_its_figures_fails(tmp_path):
    circuit = model.Circuit(tmp_path / "header.spice", [], tmp_path, 3.3, 27,
                            run=lambda *arguments, **options: {"offset_model_0": -4e-5})
    with pytest.raises(ModelError, match="printed no offset_model_0p5, offset_model_1"):
        model.model_offsets(circuit, {"model": {}}, "model_offsets")


def test_report_gives_both_offsets_at_each_level():
    settled = {(level, direction): 100e-9 for level in model.LEVELS for direction in ("rise", "fall")}
    offsets = {"model": {0: -44e-6, 0.5: -5e-6, 1: -3e-6}, "transistor": {0: -44e-6, 0.5: -5.1e-6, 1: -3e-6}}
    lines = model.report({"vos_both": 18e-6}, settled, settled, offsets)
    assert "model_offset_0p5_uv = -5" in lines and "transistor_offset_0p5_uv = -5.1" in lines
    assert "vos_both_uv = 18" in lines


# ---------------------------------------------------------------------------
# Simulation output
# ---------------------------------------------------------------------------

def test_columns_are_read_by_name():
    time, value = model.read_columns(CASES / "model_step.txt", ["time", "v(out)"])
    assert len(time) == len(value) == 4 and value[-1] == pytest.approx(2.0)


def test_missing_output_fails(tmp_path):
    with pytest.raises(SimulationError, match="not written"):
        model.read_columns(tmp_path / "none.txt", ["time", "v(out)"])


@pytest.mark.parametrize("case", ["model_garbled.txt", "model_short_row.txt"])
def test_garbled_output_fails(case):
    with pytest.raises(SimulationError):
        model.read_columns(CASES / case, ["time", "v(out)"])


def test_other_columns_fail():
    with pytest.raises(SimulationError, match="columns"):
        model.read_columns(CASES / "model_step.txt", ["time", "v(inp)"])


# ---------------------------------------------------------------------------
# The Verilog-A model in ngspice
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed")
    path = tmp_path_factory.mktemp("model") / "davit_rail.osdi"
    subprocess.run(["openvaf", str(SOURCE), "-o", str(path)], check=True, capture_output=True)
    return path


PARAMETERS = {"gm_n": 60e-6, "gm_p": 50e-6, "rise_n": 12e-6, "fall_n": 10e-6, "rise_p": 11e-6, "fall_p": 9e-6,
              "on_n": 0.9, "width_n": 0.05, "on_p": 0.9, "width_p": 0.05, "mirror_n": 10e-9, "mirror_p": 6e-9,
              "swing_rise": 0.2, "swing_fall": 0.2, "gain": 1e5, "rout": 30, "share_vdd": 0.5, "share_vss": 0.3, "iq": 600e-6,
              "iq_out": 150e-6, "trim_step": 70e-6}


def simulate(osdi, folder, lines, **changes):
    card = model.model_card({**PARAMETERS, **changes})
    deck = "\n".join(["* model test", card, *lines, ".end"]) + "\n"
    return ngspice.run(deck, folder, "model", osdi=[osdi])


def unity_gain(level_v, code="vdd 0 0 0 0 0"):
    return ["VDD vdd 0 3.3", "IBIAS vdd ibias 10u", f"VIN inp 0 {level_v}",
            f"N1 vdd 0 inp out out ibias {code} davit_rail_model", "CLOAD out 0 5p"]


def test_model_bandwidth_and_doublet_round_trip(osdi, tmp_path):
    lines = ["VDD vdd 0 3.3", "IBIAS vdd ibias 10u", "VIN inp 0 dc 1.65 ac 1",
             "N1 vdd 0 inp inn out ibias vdd 0 0 0 0 0 davit_rail_model",
             "LFB out inn 1e6", "CAC inn 0 1", "CLOAD out 0 5p",
             ".control", "ac dec 100 1 1g", "let loopgain = v(out)", "set wr_singlescale", "set wr_vecnames",
             f"wrdata {tmp_path}/gain.txt real(loopgain) imag(loopgain)", "let points = length(v(out))", "print points", ".endc"]
    simulate(osdi, tmp_path, lines)
    frequency, real, imaginary = model.read_columns(tmp_path / "gain.txt", model.LOOP)
    gain = real + 1j * imaginary
    ugb = frequency[numpy.argmin(abs(abs(gain) - 1))]
    ft, mirror, _, _ = model.fit_loop(frequency, gain, ugb)
    assert ft == pytest.approx((60e-6 + 50e-6) / (2 * math.pi * 1e-12), rel=0.03)
    # Both pairs conduct at mid-supply, so the doublet lies between the two mirror poles.
    assert 1 / (2 * math.pi * 10e-9) < mirror < 1 / (2 * math.pi * 6e-9)


@pytest.mark.parametrize("level, rise, fall", [(0.3, 11e6, 9e6), (3.0, 12e6, 10e6)])
def test_model_slews_at_each_pairs_currents(osdi, tmp_path, level, rise, fall):
    low, high = (level, level - 1) if level > 2 else (level, level + 1)
    low, high = min(low, high), max(low, high)
    lines = ["VDD vdd 0 3.3", "IBIAS vdd ibias 10u",
             f"VIN inp 0 pwl(0 {low} 1u {low} 1.001u {high} 2u {high} 2.001u {low} 3u {low})",
             "N1 vdd 0 inp out out ibias vdd 0 0 0 0 0 davit_rail_model", "CLOAD out 0 5p",
             ".control", "tran 0.5n 3u", "set wr_singlescale", "set wr_vecnames",
             f"wrdata {tmp_path}/step.txt v(out)", "let points = length(v(out))", "print points", ".endc"]
    # A large gm puts the knee far below the 20 % point, so the slope is the current over 1 pF.
    # The other pair stays off over each step.
    simulate(osdi, tmp_path, lines, gm_n=600e-6, gm_p=500e-6, on_n=1.8, on_p=1.8)
    time, value = model.read_columns(tmp_path / "step.txt", ["time", "v(out)"])
    assert model.slews(time, value) == {"rise": pytest.approx(rise, rel=0.05), "fall": pytest.approx(fall, rel=0.05)}


def offsets(osdi, folder, **changes):
    lines = [*unity_gain(1.65), ".control"]
    for index, level in enumerate((0.3, 1.65, 3.0)):
        lines += [f"alter vin dc={level}", "op", f"let offset_{index} = (v(out) - v(inp))*1e6",
                  f"print offset_{index}"]
    values = simulate(osdi, folder, [*lines, ".endc"], **changes)
    return [values[f"offset_{index}"] for index in range(3)]


# With a gain of 1e9 the offset is the pairs' own, blended by gm at mid-supply:
# (60 (-3) + 50 (-45))/110 = -22.09 uV, and vos_both adds to it there alone.
def test_vos_both_moves_mid_supply_and_not_the_rails(osdi, tmp_path):
    pairs = {"vos_n": -3e-6, "vos_p": -45e-6, "gain": 1e9}
    without = offsets(osdi, tmp_path, **pairs)
    raised = offsets(osdi, tmp_path, **pairs, vos_both=20e-6)
    assert without == [pytest.approx(-45, abs=0.05), pytest.approx(-22.09, abs=0.05), pytest.approx(-3, abs=0.05)]
    assert raised == [pytest.approx(without[0], abs=0.01), pytest.approx(-2.09, abs=0.05),
                      pytest.approx(without[2], abs=0.01)]


# The finite gain moves the offsets at the rails, so only a gain of 1e9 has a known vos_both:
# -5.05 - (60 (-2.73) + 50 (-44.17))/110 = 16.52 uV.
@pytest.mark.parametrize("gain, vos_both", [(1e9, 16.52e-6), (1e5, None)])
def test_offset_fit_round_trip(osdi, tmp_path, monkeypatch, gain, vos_both):
    monkeypatch.setattr(model, "OSDI", osdi)
    circuit = model.Circuit(tmp_path / "header.spice", [], tmp_path, 3.3, 27)
    target = {0: -44.17e-6, 0.5: -5.05e-6, 1: -2.73e-6}
    start = {**PARAMETERS, "gain": gain, "vos_n": target[1], "vos_p": target[0], "vos_both": 0.0}
    fitted = model.fit_offsets(circuit, start, target)
    found = model.model_offsets(circuit, {"model": fitted}, "check")["model"]
    assert found == {level: pytest.approx(value, abs=0.02e-6) for level, value in target.items()}
    if vos_both is not None:
        assert fitted["vos_both"] == pytest.approx(vos_both, abs=0.05e-6)


def test_trim_raises_out_with_the_code(osdi, tmp_path):
    lines = [*unity_gain(1.65, "t5 t4 t3 t2 t1 t0"), *(f"VT{bit} t{bit} 0 0" for bit in range(6)),
             ".control", "alter vt5 dc=3.3", "op", "let mid = v(out) - v(inp)",
             "alter vt0 dc=3.3", "op", "let step_uv = (v(out) - v(inp) - op1.mid)*1e6", "print step_uv",
             ".endc"]
    assert simulate(osdi, tmp_path, lines)["step_uv"] == pytest.approx(70, rel=0.02)


def test_quiescent_current_and_reference(osdi, tmp_path):
    lines = [*unity_gain(1.65), ".control", "op", "let iq_ua = -i(vdd)*1e6", "print iq_ua", ".endc"]
    assert simulate(osdi, tmp_path, lines)["iq_ua"] == pytest.approx(610, rel=0.01)


@pytest.mark.parametrize("supply, share", [("vdd", 0.5), ("vss", 0.3)])
def test_supply_term_gives_the_psrr(osdi, tmp_path, supply, share):
    lines = ["VDD vdd 0 dc 3.3 ac " + ("1" if supply == "vdd" else "0"),
             "VSS vss 0 dc 0 ac " + ("1" if supply == "vss" else "0"),
             "IBIAS vdd ibias 10u", "VIN inp 0 1.65",
             "N1 vdd vss inp out out ibias vdd vss vss vss vss vss davit_rail_model", "CLOAD out 0 5p",
             ".control", "ac lin 1 100k 100k", "let psrr_db = -db(v(out))", "print psrr_db", ".endc"]
    ft = (60e-6 + 50e-6) / (2 * math.pi * 1e-12)
    expected = -20 * math.log10(share * 100e3 / ft)
    assert simulate(osdi, tmp_path, lines)["psrr_db"] == pytest.approx(expected, abs=0.3)


def test_model_uses_no_operator_that_openvaf_gets_wrong():
    text = re.sub(r"//.*", "", SOURCE.read_text())
    assert not re.search(r"\b(cross|timer|transition|idtmod|absdelay|above|last_crossing)\s*\(", text)


@pytest.mark.parametrize("name", ["mirror_swing", "tilt_fall", "swing"])
def test_a_parameter_the_compiled_model_lacks_fails(osdi, tmp_path, name):
    lines = [*unity_gain(1.65), ".control", "op", "let offset = v(out) - v(inp)", "print offset", ".endc"]
    with pytest.raises(SimulationError, match="unrecognized parameter"):
        simulate(osdi, tmp_path, lines, **{name: 0.1})


def step_overshoots(osdi, folder, **changes):
    lines = ["VDD vdd 0 3.3", "IBIAS vdd ibias 10u",
             "VIN inp 0 pwl(0 1.15 1u 1.15 1.001u 2.15 2u 2.15 2.001u 1.15 3u 1.15)",
             "N1 vdd 0 inp out out ibias vdd 0 0 0 0 0 davit_rail_model", "CLOAD out 0 5p",
             ".control", "tran 0.5n 3u", "set wr_singlescale", "set wr_vecnames",
             f"wrdata {folder}/step.txt v(out)", "let points = length(v(out))", "print points", ".endc"]
    simulate(osdi, folder, lines, **changes)
    time, value = model.read_columns(folder / "step.txt", ["time", "v(out)"])
    return (model.overshoot(time, value, model.STEP_UP, model.STEP_DOWN),
            model.overshoot(time, value, model.STEP_DOWN, model.STEP_END))


# A wider swing leaves more of the mirror's lag after a slew, and each swing acts on
# the overshoot of its own direction alone.
def test_each_swing_sets_the_overshoot_of_its_own_direction(osdi, tmp_path):
    rise, fall = step_overshoots(osdi, tmp_path)
    wider_rise = step_overshoots(osdi, tmp_path, swing_rise=0.8)
    wider_fall = step_overshoots(osdi, tmp_path, swing_fall=0.8)
    assert rise > 1e-3 and fall > 1e-3
    assert wider_rise[0] > 1.2 * rise and wider_rise[1] == pytest.approx(fall, rel=0.02)
    assert wider_fall[1] > 1.2 * fall and wider_fall[0] == pytest.approx(rise, rel=0.02)


def test_overshoots_are_summed_by_direction():
    time = numpy.linspace(0, model.STEP_END, 3001)
    waves = {}
    for index, level in enumerate(model.LEVELS):
        rise, fall = 1e-3 * (index + 1), 4e-3 * (index + 1)
        value = numpy.where(time < model.STEP_UP, 0.0, 1.0)
        value = numpy.where((time > model.STEP_UP + 50e-9) & (time < model.STEP_UP + 60e-9), 1.0 + rise, value)
        value = numpy.where(time >= model.STEP_DOWN, 0.0, value)
        value = numpy.where((time > model.STEP_DOWN + 50e-9) & (time < model.STEP_DOWN + 60e-9), -fall, value)
        waves[level] = (time, value)
    found = model.overshoots(waves)
    assert found == {"rise": pytest.approx(6e-3), "fall": pytest.approx(24e-3)}
