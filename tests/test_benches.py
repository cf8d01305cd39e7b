# ---------------------------------------------------------------------------
# test_benches.py    Bench measurements on stand-ins with known answers
# ---------------------------------------------------------------------------

import cmath
import math
from pathlib import Path

import pytest

from davit import benches, corners, ngspice, noise
from davit.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"
CORNER = corners.corner("tt_3v3_27")
VDD = CORNER.vdd

# Bench elements the known answers depend on
CLOAD = 5e-12
EDGE = 1e-9
BAND = 1e-3
SPAN = VDD - 0.4

# Output and INN resistors of the loop stand-ins
ROUT = 100.0
RINN = 100.0


def standin(name):
    return CASES / f"standin_{name}.spice"


def bench(name, top, folder, **params):
    deck = benches.deck(name, standin(top), CORNER, params=params or None)
    return ngspice.run(deck, folder, name)


# ---------------------------------------------------------------------------
# Open-loop gain
# ---------------------------------------------------------------------------

# The stand-in's gain moves by 10 dB for each volt of input level, so a bench
# that left its input at mid-supply would read 90 dB at every level.
@pytest.mark.parametrize("level, slope", [(None, 10), (0, 10), (1, 10), (0, -10), (1, -10)])
def test_openloop_gain_at_level(tmp_path, level, slope):
    params = {"open_gain_db": 90, "open_slope_db": slope}
    if level is not None:
        params["level"] = level
    input_level = 0.2 + (0.5 if level is None else level) * SPAN
    figures = bench("openloop", "openloop", tmp_path, **params)
    assert figures["gain_db"] == pytest.approx(90 + slope * (input_level - VDD / 2), abs=0.01)


# ---------------------------------------------------------------------------
# Loop gain and phase margin
# ---------------------------------------------------------------------------

def loop_gain(frequency, dc_gain, pole1, pole2=None, pole3=None, lead_zero=None, lead_pole=None,
              allpass=(), ring_freq=None, ring_damping=None):
    """Magnitude of the return ratio of the loop stand-ins, and its phase in degrees unwrapped from DC."""
    s = 2j * math.pi * frequency
    gain = dc_gain / (1 + s / (2 * math.pi * pole1))
    phase = -math.atan(frequency / pole1)
    for pole in filter(None, (pole2, pole3)):
        gain /= 1 + s / (2 * math.pi * pole)
        phase -= math.atan(frequency / pole)
    if lead_zero:
        gain *= ((1 + s / (2 * math.pi * lead_zero)) / (1 + s / (2 * math.pi * lead_pole))) ** 2
        phase += 2 * (math.atan(frequency / lead_zero) - math.atan(frequency / lead_pole))
    for corner in allpass:
        gain *= (1 - s / (2 * math.pi * corner)) / (1 + s / (2 * math.pi * corner))
        phase -= 2 * math.atan(frequency / corner)
    if ring_freq:
        ratio = frequency / ring_freq
        gain /= complex(1 - ratio ** 2, 2 * ring_damping * ratio)
        phase -= math.atan2(2 * ring_damping * ratio, 1 - ratio ** 2)
    load = 1 / (1 / RINN + s * CLOAD)
    gain *= load / (ROUT + load)
    phase -= math.atan(2 * math.pi * frequency * CLOAD * ROUT * RINN / (ROUT + RINN))
    assert cmath.isclose(gain / abs(gain), cmath.exp(1j * phase), abs_tol=1e-9)
    return abs(gain), math.degrees(phase)


def bisect(low, high, inside):
    """The edge between low, where inside holds, and high, where it does not."""
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if inside(middle) else (low, middle)
    return low


GRID = [10 ** (step / 2000) for step in range(10 * 2000 + 1)]


def falling_crossings(**values):
    """Frequencies from 1 Hz to 10 GHz where the loop gain falls through 0 dB."""
    above = [loop_gain(frequency, **values)[0] > 1 for frequency in GRID]
    return [bisect(GRID[index], GRID[index + 1], lambda frequency: loop_gain(frequency, **values)[0] > 1)
            for index in range(len(GRID) - 1) if above[index] and not above[index + 1]]


def gain_margins(**values):
    """-|T| in dB where the phase crosses -180 degrees (mod 360) above the last 0 dB crossing."""
    unity = falling_crossings(**values)[-1]

    def turn(frequency):
        return math.floor((loop_gain(frequency, **values)[1] + 180) / 360)

    margins = []
    for low, high in zip(GRID, GRID[1:]):
        if low > unity and turn(low) != turn(high):
            start = turn(low)
            edge = bisect(low, high, lambda frequency: turn(frequency) == start)
            margins.append(-20 * math.log10(loop_gain(edge, **values)[0]))
    return margins


TWO_POLE = {"dc_gain": 1e4, "pole1": 1e3, "pole2": 15e6}
LEAD = {"dc_gain": 1e4, "pole1": 1e3, "lead_zero": 20e6, "lead_pole": 300e6}
THREE_POLE = {"dc_gain": 1e4, "pole1": 1e3, "pole2": 20e6, "pole3": 60e6}
RESONANCE = {"dc_gain": 2e4, "pole1": 1e3, "allpass": (60e6, 150e6, 150e6), "ring_freq": 200e6}


def loop_params(values):
    names = {"dc_gain": "loop_dc_gain", "pole1": "loop_pole1", "pole2": "loop_pole2", "pole3": "loop_pole3"}
    params = {names.get(key, key): value for key, value in values.items() if key != "allpass"}
    for number, corner in enumerate(values.get("allpass", ()), 1):
        params[f"allpass{number}"] = corner
    return params


def test_loop_two_pole(tmp_path):
    crossings = falling_crossings(**TWO_POLE)
    assert len(crossings) == 1
    unity = crossings[0]
    margin = 180 + loop_gain(unity, **TWO_POLE)[1]

    figures = bench("loop", "loop", tmp_path, **loop_params(TWO_POLE))
    assert figures["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["ugb_mhz"] == pytest.approx(unity / 1e6, rel=0.02)


def test_loop_reads_last_crossing(tmp_path):
    crossings = falling_crossings(**LEAD)
    assert len(crossings) == 2
    first, last = crossings
    margins = [180 + loop_gain(frequency, **LEAD)[1] for frequency in crossings]
    assert abs(margins[0] - margins[1]) > 10 and last > 100 * first

    figures = bench("loop", "loop_lead", tmp_path, **loop_params(LEAD))
    assert figures["pm_deg"] == pytest.approx(margins[1], abs=1.0)
    assert figures["ugb_mhz"] == pytest.approx(last / 1e6, rel=0.02)


def test_gain_margin_three_pole(tmp_path):
    margins = gain_margins(**THREE_POLE)
    assert len(margins) == 1 and 10 < margins[0] < 30

    figures = bench("loop", "loop_three_pole", tmp_path, **loop_params(THREE_POLE))
    assert figures["phase_crossings"] == 1
    assert figures["gm_db"] == pytest.approx(margins[0], abs=0.2)


# The all-pass sections take the phase through -180 degrees near 26 MHz, and the
# resonance through -540 degrees near 200 MHz. Light damping makes the resonance's
# crossing the worse by 6 dB, heavy damping the better by 7 dB.
@pytest.mark.parametrize("damping, worst", [(0.03, 1), (0.15, 0)])
def test_gain_margin_worst_crossing(tmp_path, damping, worst):
    values = {**RESONANCE, "ring_damping": damping}
    margins = gain_margins(**values)
    assert len(margins) == 2 and abs(margins[0] - margins[1]) > 5
    assert min(margins) == margins[worst]

    figures = bench("loop", "loop_resonance", tmp_path, **loop_params(values))
    assert figures["phase_crossings"] == 2
    assert figures["gm_db"] == pytest.approx(margins[worst], abs=0.3)


def test_gain_margin_not_printed_without_crossing(tmp_path):
    # A single pole never reaches -180 degrees, so no margin may be printed.
    figures = bench("loop", "loop", tmp_path, **loop_params({**TWO_POLE, "pole2": 1e15}))
    assert figures["phase_crossings"] == 0
    assert "gm_db" not in figures


# ---------------------------------------------------------------------------
# Loop margins through a pair's turn-off
# ---------------------------------------------------------------------------

# The sweep's inputs, 0.3 V to 1.1 V off the rail that the level names
DISTANCES = [round(0.3 + 0.05 * step, 3) for step in range(17)]
BUMP_WIDTH = 0.04


def sweep_inputs(level):
    return [VDD - distance if level == 1 else distance for distance in DISTANCES]


def bump_gain(level_in, bumps):
    return 1 + sum(gain * math.exp(-((level_in - at) / BUMP_WIDTH) ** 2) for at, gain in bumps)


def dip_params(bumps, pole3=1e15):
    (at1, gain1), (at2, gain2) = bumps
    return {**loop_params(TWO_POLE), "loop_pole3": pole3, "bump1_at": at1, "bump1_gain": gain1,
            "bump2_at": at2, "bump2_gain": gain2, "bump_width": BUMP_WIDTH}


def phase_margin(**values):
    return 180 + loop_gain(falling_crossings(**values)[-1], **values)[1]


# Two bumps of unequal gain at two inputs of the sweep, in both orders and off
# both rails; the deeper dip must be found at its own input.
@pytest.mark.parametrize("level, bumps, deeper", [
    (0, ((0.5, 0.5), (0.9, 1.5)), 0.9),
    (0, ((0.5, 1.5), (0.9, 0.5)), 0.5),
    (1, ((VDD - 0.5, 0.5), (VDD - 0.9, 1.5)), VDD - 0.9),
])
def test_loop_sweep_finds_least_phase_margin(tmp_path, level, bumps, deeper):
    margins = {level_in: phase_margin(**{**TWO_POLE, "dc_gain": TWO_POLE["dc_gain"] * bump_gain(level_in, bumps)})
               for level_in in sweep_inputs(level)}
    least = min(margins, key=margins.get)
    assert least == pytest.approx(deeper)
    assert phase_margin(**TWO_POLE) - margins[least] > 10

    figures = bench("loop", "loop_dip", tmp_path, level=level, sweep=1, **dip_params(bumps))
    assert figures["pm_sweep_deg"] == pytest.approx(margins[least], abs=0.5)
    assert figures["pm_sweep_input_v"] == pytest.approx(deeper, abs=1e-6)
    assert "pm_deg" not in figures


def test_loop_sweep_least_gain_margin(tmp_path):
    # A gain that does not move the phase lowers every margin by its own decibels.
    bumps = ((0.6, 0.4), (1.0, 1.2))
    three_pole = {**THREE_POLE, "pole2": 15e6}
    least = min(gain_margins(**{**three_pole, "dc_gain": three_pole["dc_gain"] * bump_gain(level_in, bumps)})[0]
                for level_in in sweep_inputs(0))
    assert gain_margins(**three_pole)[0] - least > 5

    figures = bench("loop", "loop_dip", tmp_path, level=0, sweep=1, **dip_params(bumps, pole3=60e6))
    assert figures["gm_sweep_db"] == pytest.approx(least, abs=0.3)


def test_loop_sweep_needs_a_rail(tmp_path):
    with pytest.raises(SimulationError):
        bench("loop", "loop_dip", tmp_path, level=0.5, sweep=1, **dip_params(((0.5, 0.5), (0.9, 1.5))))


# ---------------------------------------------------------------------------
# Settling and overshoot
# ---------------------------------------------------------------------------

def single_pole_settling(tau, step=1.0):
    """Time from the start of a linear edge until a single pole stays within BAND."""
    return tau * math.log(step * tau / EDGE * math.expm1(EDGE / tau) / BAND)


@pytest.mark.parametrize("tau_rise, tau_fall, ft1, ft2", [
    (20e-9, 20e-9, 2.6, 2.5),
    (10e-9, 30e-9, 2.4, 2.5),
    (30e-9, 10e-9, 2.6, 2.3),
])
def test_settling_keeps_slower_direction(tmp_path, tau_rise, tau_fall, ft1, ft2):
    rise = single_pole_settling(tau_rise) * 1e9
    fall = single_pole_settling(tau_fall) * 1e9
    figures = bench("settling", "slew", tmp_path,
                    tau_rise=tau_rise, tau_fall=tau_fall, ft1_level=ft1, ft2_level=ft2)
    assert figures["up_ns"] == pytest.approx(rise, abs=1.0)
    assert figures["down_ns"] == pytest.approx(fall, abs=1.0)
    assert figures["settling_ns"] == pytest.approx(max(rise, fall), abs=1.0)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.01)
    assert figures["ft_min_v"] == pytest.approx(min(ft1, ft2), abs=1e-6)


def ringing_error(time, frequency, damping):
    """Error of a second-order step response to a unit linear edge, once the edge is over."""
    decay = damping * 2 * math.pi * frequency
    ringing = math.sqrt(1 - damping ** 2) * 2 * math.pi * frequency
    pole = complex(-decay, ringing)

    def integral(moment):
        value = cmath.exp(pole * moment) / pole
        return value.real + decay / ringing * value.imag

    return (integral(time) - integral(time - EDGE)) / EDGE


def ringing_settling(frequency, damping):
    """Last time from the start of the edge at which the error leaves BAND."""
    step = 0.05e-9
    time = 2e-6
    while abs(ringing_error(time, frequency, damping)) < BAND:
        time -= step
    low, high = time, time + step
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(ringing_error(middle, frequency, damping)) > BAND else (low, middle)
    return low


# Each damping keeps every ringing peak at least 25 % away from the 1 mV band,
# so the time step of the bench cannot move the last crossing by half a period.
@pytest.mark.parametrize("damping", [0.25, 0.5])
def test_settling_second_order(tmp_path, damping):
    frequency = 10e6
    settling = 1e9 * ringing_settling(frequency, damping)
    overshoot = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    figures = bench("settling", "ringing", tmp_path, ring_freq=frequency, ring_damping=damping)
    assert figures["up_ns"] == pytest.approx(settling, abs=1.0)
    assert figures["down_ns"] == pytest.approx(settling, abs=1.0)
    assert figures["settling_ns"] == pytest.approx(settling, abs=1.0)

    # The 1 ns time step of the bench reads the peak about 0.1 point high.
    assert figures["overshoot_pct"] == pytest.approx(overshoot, abs=0.2)


def ringing_overshoot(frequency, damping):
    """Peak of the second-order response to a linear edge, in percent of the step."""
    period = 1 / (frequency * math.sqrt(1 - damping ** 2))
    times = [EDGE + period * step / 4000 for step in range(4001)]
    return -100 * min(ringing_error(time, frequency, damping) for time in times)


# The input stage slews the 1 V steps, while the 10 mV step is small enough to
# stay linear, so its overshoot is that of the two-pole loop alone. A step that
# started from the low level, as once it did, reads less than half of it.
@pytest.mark.parametrize("pole2, slew_rate", [(10e6, 5), (5e6, 3)])
def test_small_step_overshoot_is_linear(tmp_path, pole2, slew_rate):
    gbw = 10e6
    frequency = math.sqrt(gbw * pole2)
    damping = 0.5 * math.sqrt(pole2 / gbw)
    overshoot = ringing_overshoot(frequency, damping)
    assert overshoot == pytest.approx(100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2)), abs=0.3)

    figures = bench("settling", "slew_limited", tmp_path, slew_gbw=gbw, slew_pole2=pole2, slew_rate=slew_rate)
    assert figures["overshoot_pct"] == pytest.approx(overshoot, abs=0.2)
    linear = 1e9 * ringing_settling(frequency, damping)
    assert figures["up_ns"] > linear + 40
    assert figures["down_ns"] > linear + 40


# ---------------------------------------------------------------------------
# Supply rejection
# ---------------------------------------------------------------------------

def feedthrough_db(gain, zero, frequency):
    return -20 * math.log10(gain * abs(1 + 1j * frequency / zero))


@pytest.mark.parametrize("vdd_gain, vdd_zero, gnd_gain, gnd_zero", [
    (1e-3, 300e3, 10e-3, 3e6),
    (30e-3, 3e6, 2e-3, 200e3),
])
def test_psrr(tmp_path, vdd_gain, vdd_zero, gnd_gain, gnd_zero):
    figures = bench("psrr", "supply", tmp_path,
                    vdd_gain=vdd_gain, vdd_zero=vdd_zero, gnd_gain=gnd_gain, gnd_zero=gnd_zero)
    assert figures["psrr_vdd_db"] == pytest.approx(feedthrough_db(vdd_gain, vdd_zero, 100e3), abs=0.05)
    assert figures["psrr_vdd_1mhz_db"] == pytest.approx(feedthrough_db(vdd_gain, vdd_zero, 1e6), abs=0.05)
    assert figures["psrr_gnd_db"] == pytest.approx(feedthrough_db(gnd_gain, gnd_zero, 100e3), abs=0.05)
    assert figures["psrr_gnd_1mhz_db"] == pytest.approx(feedthrough_db(gnd_gain, gnd_zero, 1e6), abs=0.05)


# ---------------------------------------------------------------------------
# Tracking error and summing-stage headroom
# ---------------------------------------------------------------------------

SUMMING = {"ms1": "pmos", "ms2": "pmos", "mc1": "pmos", "mc2": "pmos",
           "md1": "nmos", "md2": "nmos", "mm1": "nmos", "mm2": "nmos", "mfp": "pmos"}
# The stand-in's replica PMOS is a diode, so its drain cannot be squeezed.
SQUEEZED = [device for device in SUMMING if device != "mfp"]


def summing_margins(folder, **params):
    """|Vds| - |Vdsat| of each summing device, from an operating point of the stand-in."""
    lines = ["* summing stand-in operating point", corners.header(CORNER).rstrip(),
             f".include {standin('tracking')}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    lines += ["VDD    vdd   0     {vdd}", "VIN    inp   0     {vdd/2}",
              "xdut   vdd 0 inp out out ibias vdd 0 0 0 0 0 davit_rail"]
    for device, kind in SUMMING.items():
        lines.append(f".save @n.xdut.xsumming.x{device}.nsg13_hv_{kind}[vds] "
                     f"@n.xdut.xsumming.x{device}.nsg13_hv_{kind}[vdss]")
    lines += [".control", "op"]
    for device, kind in SUMMING.items():
        lines.append(f"let vds_{device} = @n.xdut.xsumming.x{device}.nsg13_hv_{kind}[vds]")
        lines.append(f"let vdss_{device} = @n.xdut.xsumming.x{device}.nsg13_hv_{kind}[vdss]")
        lines.append(f"print vds_{device} vdss_{device}")
    lines += [".endc", ".end"]
    figures = ngspice.run("\n".join(lines) + "\n", folder, "summing")
    return {device: abs(figures[f"vds_{device}"]) - abs(figures[f"vdss_{device}"]) for device in SUMMING}


@pytest.mark.parametrize("offset, slope, bow", [
    (5e-3, 2e-3, 3e-3),
    (-5e-3, -2e-3, 3e-3),
    (5e-3, 0.0, -3e-3),
])
def test_tracking_error(tmp_path, offset, slope, bow):
    points = [0.2 + 0.02 * step for step in range(round((VDD - 0.4) / 0.02) + 1)]
    errors = [slope * (level - VDD / 2) + bow * (level - VDD / 2) ** 2 for level in points]
    expected = 1000 * max(map(abs, errors))

    # Newton stops once the quadratic term is within reltol, about 1 uV per step.
    figures = bench("tracking", "tracking", tmp_path, track_offset=offset, track_slope=slope, track_bow=bow)
    assert figures["tracking_mv"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("device", SQUEEZED)
def test_headroom_least_device(tmp_path, device):
    squeeze = {f"vds_{device}": 0.5}
    margins = summing_margins(tmp_path / "op", **squeeze)
    assert min(margins, key=margins.get) == device

    figures = bench("tracking", "tracking", tmp_path / "bench", **squeeze)
    assert figures["headroom_mv"] == pytest.approx(1000 * margins[device], abs=0.01)


def test_headroom_includes_the_replica_pmos(tmp_path):
    # Every stack device far from triode and the replica current flat over the sweep
    roomy = {f"vds_{device}": 2.6 for device in SQUEEZED} | {"replica_p_slope": 0}
    margins = summing_margins(tmp_path / "op", **roomy)
    assert min(margins, key=margins.get) == "mfp"

    figures = bench("tracking", "tracking", tmp_path / "bench", **roomy)
    assert figures["headroom_mv"] == pytest.approx(1000 * margins["mfp"], abs=0.01)


# ---------------------------------------------------------------------------
# Class-AB currents over the tracking sweep
# ---------------------------------------------------------------------------

POINTS = [0.2 + 0.02 * step for step in range(round((VDD - 0.4) / 0.02) + 1)]
TRACKING = {"track_offset": 5e-3, "track_slope": 2e-3, "track_bow": 3e-3}


def swing(level):
    return (level - VDD / 2) / (VDD / 2 - 0.2)


def output_currents(level, iq_mid, iq_bow, cut_p, cut_n, loaded=True):
    """Output PMOS and NMOS currents of the tracking stand-in at one input level."""
    centred = level - VDD / 2
    out = level + TRACKING["track_offset"] + TRACKING["track_slope"] * centred + TRACKING["track_bow"] * centred ** 2
    load = (out - VDD / 2) / 10e3 if loaded else 0.0
    quiet = iq_mid * (1 + iq_bow * swing(level) ** 2)
    return quiet + max(load, 0) - cut_p * max(-load, 0), quiet + max(-load, 0) - cut_n * max(load, 0)


# A positive bow puts the least quiescent current at mid-supply, a negative one
# at the rails. The larger cut takes the output PMOS near 0.2 V or the NMOS near
# VDD - 0.2 V down to the least current.
@pytest.mark.parametrize("iq_bow, cut_p, cut_n", [(0.5, 0.3, 0.1), (-0.3, 0.1, 0.4)])
def test_output_stage_currents(tmp_path, iq_bow, cut_p, cut_n):
    shape = {"iq_mid": 150e-6, "iq_bow": iq_bow, "cut_p": cut_p, "cut_n": cut_n}
    quiet = [output_currents(level, **shape, loaded=False)[0] for level in POINTS]
    loaded = [min(output_currents(level, **shape)) for level in POINTS]
    lowest = min(range(len(POINTS)), key=loaded.__getitem__)
    assert (POINTS[lowest] < VDD / 2) == (cut_p > cut_n)

    # Newton stops within a few reltol (1e-4) of each current.
    figures = bench("tracking", "tracking", tmp_path, **TRACKING, **shape)
    assert figures["iq_out_min_ua"] == pytest.approx(1e6 * min(quiet), rel=1e-3)
    assert figures["iq_out_max_ua"] == pytest.approx(1e6 * max(quiet), rel=1e-3)
    assert figures["iq_out_ratio"] == pytest.approx(max(quiet) / min(quiet), rel=1e-3)
    assert figures["iout_low_ua"] == pytest.approx(1e6 * loaded[lowest], rel=1e-3)


# Each device's current is linear in the input level, so its least value lies
# at the rail that the sign of its slope picks.
@pytest.mark.parametrize("sign", [1, -1])
def test_floating_pair_least_currents(tmp_path, sign):
    bases = {"float_p": 40e-6, "float_n": 45e-6, "replica_p": 35e-6, "replica_n": 30e-6}
    slopes = {"float_p": 10e-6, "float_n": -12e-6, "replica_p": 6e-6, "replica_n": -8e-6}
    params = {**bases, **{f"{name}_slope": sign * slope for name, slope in slopes.items()}}
    figures = bench("tracking", "tracking", tmp_path, **params)
    leasts = {}
    for name in bases:
        least = min(bases[name] + sign * slopes[name] * swing(level) for level in POINTS)
        assert least == pytest.approx(bases[name] - abs(slopes[name]))
        assert figures[f"{name}_min_ua"] == pytest.approx(1e6 * least, rel=1e-3)
        leasts[name] = least
    assert figures["floating_least_ua"] == pytest.approx(1e6 * min(leasts.values()), rel=1e-3)


# The least of the four halves is picked whichever device it is.
@pytest.mark.parametrize("lowest", ["float_p", "float_n", "replica_p", "replica_n"])
def test_floating_least_current_picks_the_lowest(tmp_path, lowest):
    bases = {"float_p": 40e-6, "float_n": 45e-6, "replica_p": 35e-6, "replica_n": 30e-6}
    bases[lowest] = 3e-6
    params = {**bases, **{f"{name}_slope": 0 for name in bases}}
    figures = bench("tracking", "tracking", tmp_path, **params)
    assert figures["floating_least_ua"] == pytest.approx(3.0, rel=1e-3)


def diode_gm_us(folder, kind, current):
    """Transconductance in uS of the stand-in's 10u/1u diode at a current, from an operating point."""
    device = "n" if kind == "nmos" else "p"
    ends = "d 0" if kind == "nmos" else "d vdd"
    feed = f"I1 vdd d {current}" if kind == "nmos" else f"I1 d 0 {current}"
    lines = ["* diode transconductance", corners.header(CORNER).rstrip(), f"VDD vdd 0 {VDD}", feed,
             f"x{device} d d {ends.split()[1]} {ends.split()[1]} sg13_hv_{kind} w=10u l=1u ng=1",
             ".control", "op", f"let gm_us = 1e6*@n.x{device}.nsg13_hv_{kind}[gm]", "print gm_us", ".endc", ".end"]
    return ngspice.run("\n".join(lines) + "\n", folder, "diode")["gm_us"]


# Each pair's current falls from 40 uA at its own rail end to 1 uA at the
# other, so a bench that read either pair at the wrong end would see about a
# sixth of its transconductance. The PMOS pair is the larger in one case and
# the smaller in the other.
@pytest.mark.parametrize("p_only, n_only", [(40e-6, 10e-6), (8e-6, 30e-6)])
def test_input_transconductance_spread(tmp_path, p_only, n_only):
    gm_p = diode_gm_us(tmp_path / "p", "pmos", p_only)
    gm_n = diode_gm_us(tmp_path / "n", "nmos", n_only)
    assert gm_p != pytest.approx(gm_n, rel=0.2)

    params = {"pair_p_low": p_only, "pair_p_high": 1e-6, "pair_n_low": 1e-6, "pair_n_high": n_only}
    figures = bench("tracking", "tracking", tmp_path / "bench", **params)
    assert figures["gm_p_only_us"] == pytest.approx(gm_p, rel=1e-3)
    assert figures["gm_n_only_us"] == pytest.approx(gm_n, rel=1e-3)
    assert figures["gm_spread_pct"] == pytest.approx(100 * abs(gm_p - gm_n) / max(gm_p, gm_n), rel=1e-3)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23
KELVIN = CORNER.temp + 273.15


def rppd_resistance(folder, width, length):
    """Resistance of one kit rppd at the test corner, from an operating point."""
    lines = ["* rppd resistance", corners.header(CORNER).rstrip(),
             "IR     0     a     1m", f"xr     a     0     0     rppd w={width} l={length} m=1 b=0",
             ".control", "op", "let rppd_ohm = v(a)/1m", "print rppd_ohm", ".endc", ".end"]
    return ngspice.run("\n".join(lines) + "\n", folder, "rppd")["rppd_ohm"]


def filtered_power(resistance, corner):
    """Integral from 1 Hz to 100 MHz of 4kTR through a single pole at corner."""
    return 4 * BOLTZMANN * KELVIN * resistance * corner * (math.atan(100e6 / corner) - math.atan(1 / corner))


# With no rppd gain the output noise is the series resistor's alone, close to
# kT/C; with it, the two rppd add 4kTR each through the same filter.
@pytest.mark.parametrize("noise_res, rppd_gain", [(10e3, 0), (10e3, 3), (2e3, 10)])
def test_noise(tmp_path, noise_res, rppd_gain):
    rppd = rppd_resistance(tmp_path / "r1", "2u", "10u") + rppd_resistance(tmp_path / "r2", "2u", "5u")
    corner = 1 / (2 * math.pi * noise_res * CLOAD)
    total = noise_res + rppd_gain ** 2 * rppd
    if rppd_gain == 0:
        assert filtered_power(total, corner) == pytest.approx(BOLTZMANN * KELVIN / CLOAD, rel=0.03)

    figures = bench("noise", "noise", tmp_path / "bench", noise_res=noise_res, rppd_gain=rppd_gain)
    assert figures["noise_in_nv"] == pytest.approx(1e9 * math.sqrt(4 * BOLTZMANN * KELVIN * total), rel=0.01)
    assert figures["noise_out_uv"] == pytest.approx(1e6 * math.sqrt(filtered_power(total, corner)), rel=0.01)
    assert figures["noise_rppd_uv"] == pytest.approx(
        1e6 * math.sqrt(filtered_power(rppd_gain ** 2 * rppd, corner)), rel=0.01, abs=1e-3)


# The deck writes every device's spectrum, from which each block's share is
# taken: the two rppd under xsumming, and the series resistor in davit_rail.
def test_noise_of_each_block(tmp_path):
    rppd = rppd_resistance(tmp_path / "r1", "2u", "10u") + rppd_resistance(tmp_path / "r2", "2u", "5u")
    corner = 1 / (2 * math.pi * 10e3 * CLOAD)
    figures = bench("noise", "noise", tmp_path / "bench", noise_res=10e3, rppd_gain=3)
    blocks, whole = noise.block_noise(noise.read_raw(tmp_path / "bench" / "noise_spectra.raw"))
    assert sorted(blocks) == ["summing", "top"]
    assert 1e6 * blocks["summing"] == pytest.approx(figures["noise_rppd_uv"], rel=1e-3)
    assert 1e6 * blocks["summing"] == pytest.approx(1e6 * math.sqrt(filtered_power(9 * rppd, corner)), rel=0.01)
    assert 1e6 * blocks["top"] == pytest.approx(1e6 * math.sqrt(filtered_power(10e3, corner)), rel=0.01)
    assert 1e6 * whole == pytest.approx(figures["noise_out_uv"], rel=1e-3)


def test_noise_without_rppd_raises(tmp_path):
    with pytest.raises(SimulationError, match="xsumming.xr1"):
        bench("noise", "quiescent", tmp_path)


# ---------------------------------------------------------------------------
# Quiescent current
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("resistor, pulse", [(2.2e3, 1e-3), (3.3e3, 0.0)])
def test_quiescent_current(tmp_path, resistor, pulse):
    expected = 1000 * (VDD / resistor + pulse / 2 + 10e-6)
    figures = bench("quiescent", "quiescent", tmp_path, quiet_res=resistor, quiet_pulse=pulse)
    assert figures["iq_ma"] == pytest.approx(expected, rel=1e-4)


# ---------------------------------------------------------------------------
# Sampled error through the transmission gate
# ---------------------------------------------------------------------------

# Staircase level of each of the ten samples, as a fraction of the span
SAMPLES = [0.0, 0.3, 0.6, 0.9, 1.0, 0.7, 0.4, 0.1, 0.4, 0.7]


def sample_level(sample):
    return 0.2 + SAMPLES[sample] * SPAN


@pytest.mark.parametrize("sample_a, offset_a, sample_b, offset_b, offset_from, expected", [
    (3, 3e-3, 7, -5e-3, -1, 5.0),
    (0, 6e-3, 4, -3e-3, -1, 6.0),
    (9, 4e-3, 2, -2e-3, 3.5e-6, 4.0),
    (1, 0.0, 2, 0.0, -1, 0.0),
])
def test_function_worst_sample(tmp_path, sample_a, offset_a, sample_b, offset_b, offset_from, expected):
    # Sample 9 shares its level with sample 5, so its offset is enabled from 3.5 us,
    # while the input sits at another level.
    figures = bench("function", "function", tmp_path,
                    level_a=sample_level(sample_a), offset_a=offset_a,
                    level_b=sample_level(sample_b), offset_b=offset_b, offset_from=offset_from)
    assert figures["error_mv"] == pytest.approx(expected, abs=0.01)


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def ramp_settling(tau, ramp, final, band=BAND):
    """Time after a linear ramp to final until a single pole stays within band."""
    return tau * math.log(final * tau / ramp * -math.expm1(-ramp / tau) / band)


@pytest.mark.parametrize("ramp_us", [1, 5])
def test_startup_time(tmp_path, ramp_us):
    tau = 2e-6
    expected = 1e6 * ramp_settling(tau, ramp_us * 1e-6, VDD / 2)
    figures = bench("startup", "startup", tmp_path, ramp_us=ramp_us, start_tau=tau)
    assert figures["startup_error_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["startup_us"] == pytest.approx(expected, abs=0.03)


@pytest.mark.parametrize("offset, started", [(4e-3, True), (-4e-3, True), (6e-3, False), (-6e-3, False),
                                             (0.1, False)])
def test_startup_needs_output_at_input(tmp_path, offset, started):
    figures = bench("startup", "startup", tmp_path, start_offset=offset)
    assert figures["startup_error_mv"] == pytest.approx(1000 * offset, abs=1e-3)
    assert ("startup_us" in figures) == started


# ---------------------------------------------------------------------------
# Garbled inputs
# ---------------------------------------------------------------------------

def test_standin_missing_pin_raises(tmp_path):
    # ngspice drops the instance for its pin count, then finds nothing to simulate.
    with pytest.raises(SimulationError, match="incomplete or empty netlist"):
        bench("quiescent", "short_pin", tmp_path)
    assert 'Too many parameters for subcircuit type "davit_rail"' in (tmp_path / "quiescent.log").read_text()


def test_settling_without_summing_nodes_raises(tmp_path):
    with pytest.raises(SimulationError, match="ft1"):
        bench("settling", "quiescent", tmp_path)


def test_measure_outside_run_raises(tmp_path):
    deck = benches.deck("settling", standin("slew"), CORNER)
    assert "tran 1n 5u" in deck
    with pytest.raises(SimulationError, match="final_small"):
        ngspice.run(deck.replace("tran 1n 5u", "tran 1n 4.5u"), tmp_path, "settling")


def test_missing_standin_raises(tmp_path):
    with pytest.raises(SimulationError, match="Could not find include file .*standin_absent.spice"):
        bench("loop", "absent", tmp_path)


# ---------------------------------------------------------------------------
# Output shift under supply ripple
# ---------------------------------------------------------------------------

RIPPLE = 0.05                              # half of the 100 mVpp square
SEGMENTS = [("vdd", 10e6), ("vdd", 50e6), ("gnd", 10e6), ("gnd", 50e6)]


def rectified_mv(flat, rate, frequency):
    """Mean of flat x^2 + rate |dx/dt| over a square of +-RIPPLE with EDGE edges, in mV."""
    # Two edges a period, each a linear ramp whose square averages a third of the plateau's.
    mean_square = RIPPLE ** 2 * (1 - 2 * EDGE * frequency * 2 / 3)
    mean_rate = 2 * (2 * RIPPLE) * frequency
    return 1000 * (flat * mean_square + rate * mean_rate)


def ripple_shifts(**params):
    return {f"shift_{supply}_{round(frequency / 1e6)}m_mv":
            rectified_mv(params.get(f"flat_{supply}", 0), params.get(f"rate_{supply}", 0), frequency)
            for supply, frequency in SEGMENTS}


# The worst shift is at 50 MHz on VDD, at 50 MHz on ground, or at 10 MHz on
# ground (the flat term loses a little at 50 MHz to the edges), and has
# either sign; the offset with no ripple is taken off.
@pytest.mark.parametrize("params, worst", [
    ({"rate_vdd": 2e-10, "rate_gnd": -0.5e-10}, "shift_vdd_50m_mv"),
    ({"rate_vdd": -0.5e-10, "rate_gnd": 2e-10, "ripple_offset": 3e-3}, "shift_gnd_50m_mv"),
    ({"flat_vdd": -0.08, "flat_gnd": 0.1}, "shift_gnd_10m_mv"),
    ({"flat_vdd": 0.1, "flat_gnd": -0.12, "ripple_offset": -2e-3}, "shift_gnd_10m_mv"),
])
def test_ripple_shift(tmp_path, params, worst):
    figures = bench("ripple", "ripple", tmp_path, **params)
    expected = ripple_shifts(**params)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=0.01, abs=2e-4), name
    assert max(expected, key=lambda name: abs(expected[name])) == worst
    assert figures["shift_mv"] == pytest.approx(abs(expected[worst]), rel=0.01)


@pytest.mark.parametrize("feed_vdd, feed_gnd", [(0.3, 0.7), (0.7, 0.3)])
def test_ripple_peak_to_peak(tmp_path, feed_vdd, feed_gnd):
    figures = bench("ripple", "ripple", tmp_path, feed_vdd=feed_vdd, feed_gnd=feed_gnd)
    assert figures["pp_vdd_10m_mv"] == pytest.approx(1000 * 2 * RIPPLE * feed_vdd, rel=1e-3)
    assert figures["pp_gnd_50m_mv"] == pytest.approx(1000 * 2 * RIPPLE * feed_gnd, rel=1e-3)
    assert figures["ripple_pp_mv"] == pytest.approx(1000 * 2 * RIPPLE * max(feed_vdd, feed_gnd), rel=1e-3)
    assert figures["shift_mv"] == pytest.approx(0, abs=2e-4)


# A shift that is still settling within its window gives no figure.
@pytest.mark.parametrize("settle_tau, settled", [(20e-9, True), (1e-6, False)])
def test_ripple_needs_settled_shift(tmp_path, settle_tau, settled):
    figures = bench("ripple", "ripple", tmp_path, rate_gnd=1e-10, settle_tau=settle_tau)
    assert ("shift_mv" in figures) == settled


# A run that stops inside the last window, or before it, must not give a figure.
@pytest.mark.parametrize("stop", ["9.8u", "9.5u"])
def test_ripple_window_outside_run_raises(tmp_path, stop):
    deck = benches.deck("ripple", standin("ripple"), CORNER)
    assert "tran 0.1n 10u 0 0.25n" in deck
    with pytest.raises(SimulationError, match="dev_end"):
        ngspice.run(deck.replace("tran 0.1n 10u 0 0.25n", f"tran 0.1n {stop} 0 0.25n"), tmp_path, "ripple")


def test_ripple_standin_missing_pin_raises(tmp_path):
    with pytest.raises(SimulationError, match="incomplete or empty netlist"):
        bench("ripple", "short_pin", tmp_path)
