# ---------------------------------------------------------------------------
# test_benches.py    Bench measurements on stand-ins with known answers
# ---------------------------------------------------------------------------

import cmath
import math
from pathlib import Path

import pytest

from davit import benches, corners, ngspice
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
# Loop gain and phase margin
# ---------------------------------------------------------------------------

def loop_gain(frequency, dc_gain, pole1, pole2=None, lead_zero=None, lead_pole=None):
    """Magnitude of the return ratio of the loop stand-ins, and its phase in degrees unwrapped from DC."""
    s = 2j * math.pi * frequency
    gain = dc_gain / (1 + s / (2 * math.pi * pole1))
    phase = -math.atan(frequency / pole1)
    if pole2:
        gain /= 1 + s / (2 * math.pi * pole2)
        phase -= math.atan(frequency / pole2)
    if lead_zero:
        gain *= ((1 + s / (2 * math.pi * lead_zero)) / (1 + s / (2 * math.pi * lead_pole))) ** 2
        phase += 2 * (math.atan(frequency / lead_zero) - math.atan(frequency / lead_pole))
    load = 1 / (1 / RINN + s * CLOAD)
    gain *= load / (ROUT + load)
    phase -= math.atan(2 * math.pi * frequency * CLOAD * ROUT * RINN / (ROUT + RINN))
    assert math.isclose(cmath.phase(gain), math.remainder(phase, 2 * math.pi), abs_tol=1e-9)
    return abs(gain), math.degrees(phase)


def falling_crossings(**values):
    """Frequencies from 1 Hz to 1 GHz where the loop gain falls through 0 dB."""
    grid = [10 ** (step / 2000) for step in range(9 * 2000 + 1)]
    above = [loop_gain(frequency, **values)[0] > 1 for frequency in grid]
    found = []
    for index in range(len(grid) - 1):
        if above[index] and not above[index + 1]:
            low, high = grid[index], grid[index + 1]
            for _ in range(60):
                middle = math.sqrt(low * high)
                low, high = (middle, high) if loop_gain(middle, **values)[0] > 1 else (low, middle)
            found.append(low)
    return found


TWO_POLE = {"dc_gain": 1e4, "pole1": 1e3, "pole2": 15e6}
LEAD = {"dc_gain": 1e4, "pole1": 1e3, "lead_zero": 20e6, "lead_pole": 300e6}


def loop_params(values):
    names = {"dc_gain": "loop_dc_gain", "pole1": "loop_pole1", "pole2": "loop_pole2"}
    return {names.get(key, key): value for key, value in values.items()}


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
           "md1": "nmos", "md2": "nmos", "mm1": "nmos", "mm2": "nmos"}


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


@pytest.mark.parametrize("device", list(SUMMING))
def test_headroom_least_device(tmp_path, device):
    squeeze = {f"vds_{device}": 0.5}
    margins = summing_margins(tmp_path / "op", **squeeze)
    assert min(margins, key=margins.get) == device

    figures = bench("tracking", "tracking", tmp_path / "bench", **squeeze)
    assert figures["headroom_mv"] == pytest.approx(1000 * margins[device], abs=0.01)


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
    with pytest.raises(SimulationError):
        bench("quiescent", "short_pin", tmp_path)


def test_settling_without_summing_nodes_raises(tmp_path):
    with pytest.raises(SimulationError, match="ft1"):
        bench("settling", "quiescent", tmp_path)


def test_measure_outside_run_raises(tmp_path):
    deck = benches.deck("settling", standin("slew"), CORNER)
    assert "tran 1n 4u" in deck
    with pytest.raises(SimulationError, match="final_small"):
        ngspice.run(deck.replace("tran 1n 4u", "tran 1n 3u"), tmp_path, "settling")


def test_missing_standin_raises(tmp_path):
    with pytest.raises(SimulationError):
        bench("loop", "absent", tmp_path)
