# ---------------------------------------------------------------------------
# model.py    Verilog-A model parameters and settling agreement
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy
from scipy import optimize

from davit import corners, ngspice
from davit.corners import ROOT
from davit.ngspice import SimulationError

TOP = ROOT / "spice" / "davit_rail.spice"
BENCH = ROOT / "bench"
OSDI = ROOT / "build" / "model" / "davit_rail.osdi"
CELLS = ("davit_input", "davit_summing", "davit_output", "davit_bias", "davit_trim")

LEVELS       = (0, 0.5, 1)
LOAD         = 5e-12      # the benches' sampling capacitor
CMILLER      = 1e-12      # the model's integrator, which only scales gm and the slew currents
IBIAS        = 10e-6
PSRR_HZ      = 100e3
SWEEP_STEP   = 0.02
BAND         = 1e-3       # 0.1 % of the 1 V step
SLEW_SPAN    = (0.2, 0.8)
CALIBRATIONS = 8
RUN_LIMIT    = 25
MIRROR_SWING = 0.05       # start of its calibration
OFFSET_PROBE = 10e-6      # offset step of the instances that measure the model's response to its offsets
OFFSETS      = ("vos_n", "vos_p", "vos_both")

LOOP_FIT_LOW   = 100e3
LOOP_FIT_ERROR = 0.1      # far above a sound fit, so that a faulty circuit still gets its model

# 1 V steps up at 1 us and down at 2 us, each read just before the next edge
STEP_UP, STEP_DOWN, STEP_END = 1e-6, 2e-6, 3e-6
FINAL_BEFORE = 10e-9
SETTLED_FOR  = 100e-9
OPTIONS      = "reltol=1e-4 method=gear"


class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().split("\n")
    header = lines[0].split() if lines else []
    if header != list(names):
        raise SimulationError(f"{path}: columns {header} where {list(names)} were expected")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise SimulationError(f"{path}, line {number}: not a row of numbers") from None
        if len(row) != len(names) or not all(map(math.isfinite, row)):
            raise SimulationError(f"{path}, line {number}: {len(row)} values where {len(names)} were expected")
        rows.append(row)
    if len(rows) < 3:
        raise SimulationError(f"{path}: {len(rows)} rows")
    return numpy.array(rows).T


def crossing(time, value, level, start, stop):
    """First time in [start, stop] at which the waveform passes the level, interpolated."""
    inside = numpy.flatnonzero((time >= start) & (time <= stop))
    for index in inside[:-1]:
        here, there = value[index] - level, value[index + 1] - level
        if here == 0:
            return time[index]
        if here * there < 0:
            return time[index] + (time[index + 1] - time[index]) * here / (here - there)
    raise ModelError(f"the waveform never passes {level:.4g} V between {start * 1e9:g} and {stop * 1e9:g} ns")


def value_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise ModelError(f"the waveform does not reach {when * 1e9:g} ns")
    return float(numpy.interp(when, time, value))


def slew_rate(time, value, start, stop):
    """Magnitude of the mean slope between 20 % and 80 % of a step, in V/s."""
    begin = value_at(time, value, start)
    end = value_at(time, value, stop - FINAL_BEFORE)
    low, high = (begin + fraction * (end - begin) for fraction in SLEW_SPAN)
    first = crossing(time, value, low, start, stop)
    second = crossing(time, value, high, first, stop)
    if second <= first:
        raise ModelError("the step passes 80 % no later than 20 %")
    return abs(high - low) / (second - first)


def overshoot(time, value, start, stop):
    """Largest excursion past the value before the next edge, in the step's own direction, in V."""
    begin = value_at(time, value, start)
    final = value_at(time, value, stop - FINAL_BEFORE)
    sign = 1 if final > begin else -1
    window = (time >= start) & (time <= stop - FINAL_BEFORE)
    if not window.any():
        raise ModelError(f"no point of the waveform between {start * 1e9:g} and {stop * 1e9:g} ns")
    return max(0.0, float(numpy.max(sign * (value[window] - final))))


def settling_time(time, value, start, stop, band=BAND):
    """Time from the edge until the waveform last leaves the band about its value before the next edge.

    The value before the next edge counts as final only if the last SETTLED_FOR of the window stays
    within a quarter of the band of it.
    """
    final = value_at(time, value, stop - FINAL_BEFORE)
    tail = (time >= stop - FINAL_BEFORE - SETTLED_FOR) & (time <= stop - FINAL_BEFORE)
    if not tail.any() or numpy.max(numpy.abs(value[tail] - final)) > band / 4:
        raise ModelError(f"the step at {start * 1e9:g} ns does not settle before {stop * 1e9:g} ns")
    window = (time >= start) & (time <= stop - FINAL_BEFORE)
    outside = numpy.flatnonzero(window & (numpy.abs(value - final) > band))
    if not len(outside):
        raise ModelError(f"the waveform never leaves the {band * 1e3:g} mV band after {start * 1e9:g} ns, "
                         "so no step was seen")
    last = outside[-1]
    here, there = abs(value[last] - final) - band, abs(value[last + 1] - final) - band
    leave = time[last] + (time[last + 1] - time[last]) * here / (here - there)
    return leave - start


def loop_response(frequency, ft, mirror, pole):
    """Loop gain of an integrator whose signal is half direct and half through the lower mirror."""
    s = 1j * numpy.asarray(frequency, float)
    return ft / s * (0.5 + 0.5 / (1 + s / mirror)) / (1 + s / pole)


def fit_loop(frequency, gain, ugb):
    """Integrator bandwidth, mirror pole and second pole, in Hz, from a loop gain up to 4 ugb,
    and the rms relative departure of the fit."""
    frequency, gain = numpy.asarray(frequency, float), numpy.asarray(gain, complex)
    band = (frequency >= LOOP_FIT_LOW) & (frequency <= 4 * ugb)
    if band.sum() < 10 or not numpy.all(numpy.isfinite(gain[band])) or numpy.any(gain[band] == 0):
        raise ModelError(f"the loop gain has {band.sum()} usable points from {LOOP_FIT_LOW:g} Hz to 4 ugb")

    def residual(point):
        ratio = numpy.log(loop_response(frequency[band], *numpy.exp(point)) / gain[band])
        return numpy.concatenate([ratio.real, ratio.imag])

    lower = numpy.log([0.3 * ugb, 0.1 * ugb, ugb])
    upper = numpy.log([3 * ugb, 30 * ugb, 1e3 * ugb])
    starts = ([ugb, 1.5 * ugb, 10 * ugb], [ugb, 10 * ugb, 3 * ugb])
    found = min((optimize.least_squares(residual, numpy.log(start), bounds=(lower, upper)) for start in starts),
                key=lambda result: result.cost)
    error = float(numpy.sqrt(numpy.mean(found.fun ** 2)))
    if error > LOOP_FIT_ERROR:
        raise ModelError(f"the loop gain departs from the model's by {error * 100:.1f} % rms")
    return (*(float(value) for value in numpy.exp(found.x)), error)


def logistic(x):
    return 0.5 * (1 + numpy.tanh(x / 2))


def fit_turn_on(level, gm):
    """Common mode of half transconductance and logistic width of a rising turn-on, gm normalised to its end."""
    level, gm = numpy.asarray(level, float), numpy.asarray(gm, float)
    if len(level) < 5 or not numpy.all(numpy.isfinite(gm)) or gm[-1] <= 0:
        raise ModelError("the transconductance sweep has too few points or no current at its end")
    share = gm / gm[-1]
    rising = numpy.flatnonzero(share >= 0.5)
    if not len(rising) or rising[0] == 0:
        raise ModelError("the transconductance sweep never turns on within its range")
    guess = [level[rising[0]], 0.05]
    residual = lambda point: logistic((level - point[0]) / point[1]) - share
    found = optimize.least_squares(residual, guess, bounds=([level[0], 1e-3], [level[-1], 1.0]))
    if not found.success:
        raise ModelError(f"the turn-on fit did not converge: {found.message}")
    return float(found.x[0]), float(found.x[1])


def pair_bandwidths(weights, ft):
    """Each pair's share of the integrator bandwidth from the bandwidths at the two rails.

    weights[level] = (NMOS weight, PMOS weight) and ft[level] in Hz, for levels 0 and 1.
    """
    matrix = numpy.array([weights[0], weights[1]])
    try:
        ftn, ftp = numpy.linalg.solve(matrix, [ft[0], ft[1]])
    except numpy.linalg.LinAlgError:
        raise ModelError("the turn-on weights at the two rails cannot separate the pairs") from None
    if ftn <= 0 or ftp <= 0:
        raise ModelError(f"pair bandwidths of {ftn:.4g} and {ftp:.4g} Hz are not both positive")
    return float(ftn), float(ftp)


def supply_share(psrr_db, ft, frequency=PSRR_HZ):
    """Share of a supply's ripple at the integrator that gives this PSRR in unity gain."""
    return ft / frequency * 10 ** (-psrr_db / 20)


def worst_error(transistor, model):
    """Largest relative difference in percent over matching keys, and its key."""
    if set(transistor) != set(model) or not transistor:
        raise ModelError(f"settling times of {sorted(transistor)} against {sorted(model)}")
    errors = {key: abs(model[key] - transistor[key]) / transistor[key] * 100 for key in transistor}
    key = max(errors, key=errors.get)
    return errors[key], key


def sweep_offsets(sweep, vdd):
    """V(OUT) - V(INP) of the transistors' common-mode sweep at each level, interpolated."""
    common, out = numpy.asarray(sweep[1], float), numpy.asarray(sweep[2], float)
    volts = [level_volts(vdd, level) for level in LEVELS]
    if len(common) < 2 or common[0] > volts[0] + SWEEP_STEP / 2 or common[-1] < volts[-1] - SWEEP_STEP / 2:
        raise ModelError(f"the sweep does not span {volts[0]:g} to {volts[-1]:g} V")
    return {level: float(numpy.interp(volt, common, out - common)) for level, volt in zip(LEVELS, volts)}


def solve_offsets(present, found, probed, target):
    """vos_n, vos_p and vos_both that give the target offsets at the three levels.

    found[level] is the model's offset with the present values, probed[name][level] its offset with
    OFFSET_PROBE added to that one, and target[level] the transistors'. The model's offset is affine
    in the three, so one probe of each is enough.
    """
    matrix = numpy.array([[(probed[name][level] - found[level]) / OFFSET_PROBE for name in OFFSETS]
                          for level in LEVELS])
    wanted = [target[level] - found[level] for level in LEVELS]
    if not numpy.all(numpy.isfinite(matrix)) or not numpy.all(numpy.isfinite(wanted)):
        raise ModelError("an offset of the model or the transistors is not finite")
    if numpy.linalg.cond(matrix) > 1e3:
        raise ModelError("the offsets at the three levels cannot separate vos_n, vos_p and vos_both")
    change = numpy.linalg.solve(matrix, wanted)
    return {name: float(present[name] + step) for name, step in zip(OFFSETS, change)}


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def top_level():
    """The top level without its cell includes; the cells come from the netlist given."""
    return re.sub(r"(?m)^\.include .*\n", "", TOP.read_text())


def bench_body(name):
    """A bench deck after its include of the top level, without .end."""
    text = (BENCH / f"{name}.sp").read_text()
    _, found, body = text.partition("\n.include ../spice/davit_rail.spice\n")
    if not found:
        raise ModelError(f"bench {name} does not include the top level")
    return re.sub(r"(?m)^\.end\s*$", "", body).rstrip()


def level_name(level):
    """A level as it stands in file, node and figure names: 0, 0p5, 1."""
    return f"{level:g}".replace(".", "p")


def centre(vdd, level):
    return 0.7 + level * (vdd - 1.4)


def step_source(vdd, level):
    low, high = centre(vdd, level) - 0.5, centre(vdd, level) + 0.5
    return (f"VIN    src   0     pwl(0 {low:.6g} {STEP_UP:g} {low:.6g} {STEP_UP + 1e-9:g} {high:.6g} "
            f"{STEP_DOWN:g} {high:.6g} {STEP_DOWN + 1e-9:g} {low:.6g} {STEP_END:g} {low:.6g})")


def step_circuit(vdd, level, instance, cell):
    """The settling bench's 1 V steps: 1 ns edges through 1 kOhm, 5 pF, trim at mid-code."""
    return [
        f"VDD    vdd   0     {vdd:g}",
        "IBIAS  vdd   ibias 10u",
        f"{instance:6s} vdd 0 inp out out ibias vdd 0 0 0 0 0 {cell}",
        step_source(vdd, level),
        "RSRC   src   inp   1k",
        f"CLOAD  out   0     {LOAD:g}",
    ]


def waveform_lines(path, vectors):
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {path} {' '.join(vectors)}"]


def model_card(parameters, name="davit_rail_model"):
    words = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f".model {name} davit_rail {words}"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

GM_N   = "@n.xdut.xinput.xmn1.nsg13_hv_nmos[gm]"
GM_P   = "@n.xdut.xinput.xmp1.nsg13_hv_pmos[gm]"
I_OUTP = "@n.xdut.xoutput.xmpo.nsg13_hv_pmos[ids]"
SWEEP  = ["v(inp)", "v(out)", GM_N, GM_P, I_OUTP]
LOOP   = ["frequency", "real(loopgain)", "imag(loopgain)"]


@dataclasses.dataclass
class Circuit:
    header: Path
    netlists: list
    folder: Path
    vdd: float
    temp: float
    run: object = ngspice.run
    runs: int = 0

    def simulate(self, name, lines, transistors=True):
        if self.runs + 1 > RUN_LIMIT:
            raise ModelError(f"run {self.runs + 1} would pass the limit of {RUN_LIMIT} ngspice runs")
        self.runs += 1
        if transistors:
            head = [f".include {self.header.resolve()}"]
            head += [f".include {Path(netlist).resolve()}" for netlist in self.netlists]
            head += [top_level()]
        else:
            head = [f".temp {self.temp:g}", f".option {OPTIONS}"]
        deck = "\n".join([f"* {name}", *head, *lines, f".param vdd={self.vdd:g}", ".end"]) + "\n"
        return self.run(deck, self.folder, name, osdi=None if transistors else [OSDI])


def loop_run(circuit, level):
    """The loop bench at one level, with its loop gain written out for the fit."""
    tag = f"loop_{level_name(level)}"
    path = circuit.folder / f"{tag}.txt"
    body, found, rest = bench_body("loop").rpartition("\n.endc")
    if not found:
        raise ModelError("the loop bench has no .control section")
    lines = [body, *waveform_lines(path, LOOP[1:]), ".endc" + rest, f".param level={level:g}"]
    values = circuit.simulate(tag, lines)
    frequency, real, imaginary = read_columns(path, LOOP)
    return values, frequency, real + 1j * imaginary


def transistor_figures(circuit):
    figures = {"loop": {}, "steps": {}}
    for level in LEVELS:
        figures["loop"][level] = loop_run(circuit, level)
    figures["openloop"] = circuit.simulate("openloop", [bench_body("openloop"), ".param level=0.5"])
    figures["psrr"] = circuit.simulate("psrr", [bench_body("psrr"), ".param level=0.5"])
    figures["quiescent"] = circuit.simulate("quiescent", [bench_body("quiescent")])
    figures["sweep"] = gm_sweep(circuit)
    figures["trim_step"] = trim_step(circuit)
    for level in LEVELS:
        figures["steps"][level] = step_run(circuit, level)
    return figures


def gm_sweep(circuit):
    """Input pairs' transconductance, the offset and the output current over the common mode, unity gain."""
    path = circuit.folder / "gm_sweep.txt"
    lines = [
        f"VDD    vdd   0     {circuit.vdd:g}",
        "IBIAS  vdd   ibias 10u",
        "xdut   vdd 0 inp out out ibias vdd 0 0 0 0 0 davit_rail",
        f"VIN    inp   0     {circuit.vdd / 2:g}",
        f"CLOAD  out   0     {LOAD:g}",
        f".save {' '.join(SWEEP)}",
        ".control",
        f"dc vin 0.2 {circuit.vdd - 0.2:.6g} {SWEEP_STEP:g}",
        *waveform_lines(path, SWEEP),
        "let sweep_points = length(v(inp))",
        "print sweep_points",
        ".endc",
    ]
    circuit.simulate("gm_sweep", lines)
    return read_columns(path, ["v-sweep", *SWEEP])


def trim_step(circuit):
    """Mean input-referred step of the trim DAC at mid-supply, codes 0 and 63."""
    lines = [
        f"VDD    vdd   0     {circuit.vdd:g}",
        "IBIAS  vdd   ibias 10u",
        "xdut   vdd 0 inp out out ibias t5 t4 t3 t2 t1 t0 davit_rail",
        f"VIN    src   0     {circuit.vdd / 2:g}",
        "RSRC   src   inp   1k",
        f"CLOAD  out   0     {LOAD:g}",
        *(f"VT{bit}    t{bit}    0     0" for bit in range(6)),
        ".control",
        "op",
        "let offset_low = v(out) - v(inp)",
        *(f"alter vt{bit} dc={circuit.vdd:g}" for bit in range(6)),
        "op",
        "let offset_high = v(out) - v(inp)",
        "let trim_step_uv = (offset_high - op1.offset_low)/63*1e6",
        "print trim_step_uv",
        ".endc",
    ]
    return circuit.simulate("trim_step", lines)["trim_step_uv"] * 1e-6


def step_run(circuit, level):
    tag = f"step_{level_name(level)}"
    path = circuit.folder / f"{tag}.txt"
    lines = step_circuit(circuit.vdd, level, "xdut", "davit_rail")
    lines += [".control", f"tran 1n {STEP_END:g}", *waveform_lines(path, ["v(out)"]),
              "let step_points = length(v(out))", "print step_points", ".endc"]
    circuit.simulate(tag, lines)
    return read_columns(path, ["time", "v(out)"])


def model_steps(circuit, parameters, tag):
    """The model stepped alike at every level in one run, one instance a level."""
    lines = [model_card(parameters)]
    vectors = []
    for level in LEVELS:
        suffix = level_name(level)
        # Each level has its own nodes and element names.
        for line in step_circuit(circuit.vdd, level, "N", "davit_rail_model"):
            line = re.sub(r"\b(vdd|inp|out|ibias|src)\b", rf"\1_{suffix}", line)
            lines.append(re.sub(r"^(\w+)", rf"\1_{suffix}", line))
        vectors.append(f"v(out_{suffix})")
    path = circuit.folder / f"{tag}.txt"
    lines += [".control", f"tran 0.5n {STEP_END:g}", *waveform_lines(path, vectors),
              "let step_points = length(v(out_0))", "print step_points", ".endc"]
    circuit.simulate(tag, lines, transistors=False)
    columns = read_columns(path, ["time", *vectors])
    return {level: (columns[0], columns[index + 1]) for index, level in enumerate(LEVELS)}


def model_offsets(circuit, cards, tag):
    """V(OUT) - V(INP) of each model card in unity gain at each level, in one run."""
    lines = []
    for name, parameters in cards.items():
        lines += [model_card(parameters, f"davit_rail_{name}"),
                  f"IBIAS_{name}  vdd   ibias_{name} 10u",
                  f"N_{name}  vdd 0 inp out_{name} out_{name} ibias_{name} vdd 0 0 0 0 0 davit_rail_{name}",
                  f"CLOAD_{name}  out_{name}   0     {LOAD:g}"]
    lines += [f"VDD    vdd   0     {circuit.vdd:g}", f"VIN    inp   0     {circuit.vdd / 2:g}", ".control"]
    for level in LEVELS:
        lines += [f"alter vin dc={level_volts(circuit.vdd, level):.6g}", "op"]
        for name in cards:
            lines += [f"let offset_{name}_{level_name(level)} = v(out_{name}) - v(inp)",
                      f"print offset_{name}_{level_name(level)}"]
    lines.append(".endc")
    values = circuit.simulate(tag, lines, transistors=False)
    wanted = [f"offset_{name}_{level_name(level)}" for name in cards for level in LEVELS]
    if missing := [key for key in wanted if key not in values]:
        raise ModelError(f"the offset run printed no {', '.join(missing)}")
    return {name: {level: values[f"offset_{name}_{level_name(level)}"] for level in LEVELS} for name in cards}


def fit_offsets(circuit, model, target):
    """The model's offsets set to the transistors' at 0.2 V, mid-supply and VDD - 0.2 V."""
    cards = {"present": model}
    cards.update({name: {**model, name: model[name] + OFFSET_PROBE} for name in OFFSETS})
    found = model_offsets(circuit, cards, "model_offset_fit")
    model.update(solve_offsets(model, found["present"], found, target))
    return model


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def slews(time, value):
    return {"rise": slew_rate(time, value, STEP_UP, STEP_DOWN), "fall": slew_rate(time, value, STEP_DOWN, STEP_END)}


def overshoots(waves):
    """Sums of the overshoots after the rising and after the falling steps of every level, in V."""
    return {"rise": sum(overshoot(*waves[level], STEP_UP, STEP_DOWN) for level in LEVELS),
            "fall": sum(overshoot(*waves[level], STEP_DOWN, STEP_END) for level in LEVELS)}


def settling(time, value):
    return {"rise": settling_time(time, value, STEP_UP, STEP_DOWN),
            "fall": settling_time(time, value, STEP_DOWN, STEP_END)}


def level_volts(vdd, level):
    return 0.2 + level * (vdd - 0.4)


def parameters(figures, vdd):
    """Model parameters from the transistor figures of one corner, before the offset fit and the
    slew calibration, and the worst departure of the three loop fits."""
    loop = {level: fit_loop(frequency, gain, values["ugb_mhz"] * 1e6)
            for level, (values, frequency, gain) in figures["loop"].items()}

    common, out, gm_n, gm_p, source = figures["sweep"][1:]
    on_n, width_n = fit_turn_on(common, gm_n)
    on_p, width_p = fit_turn_on((vdd - common)[::-1], gm_p[::-1])
    weights = {level: (logistic((level_volts(vdd, level) - on_n) / width_n),
                       logistic((vdd - level_volts(vdd, level) - on_p) / width_p)) for level in (0, 1)}
    ftn, ftp = pair_bandwidths(weights, {level: loop[level][0] for level in (0, 1)})
    slew = {level: slews(*figures["steps"][level]) for level in (0, 1)}
    error = out - common
    middle = int(numpy.argmin(numpy.abs(common - vdd / 2)))
    return {
        "gm_n":      2 * math.pi * ftn * CMILLER,
        "gm_p":      2 * math.pi * ftp * CMILLER,
        "rise_n":    slew[1]["rise"] * CMILLER,
        "fall_n":    slew[1]["fall"] * CMILLER,
        "rise_p":    slew[0]["rise"] * CMILLER,
        "fall_p":    slew[0]["fall"] * CMILLER,
        "both_rise": 0.0,
        "both_fall": 0.0,
        "vos_n":     float(error[-1]),
        "vos_p":     float(error[0]),
        "vos_both":  0.0,
        "on_n":      on_n,
        "width_n":   width_n,
        "on_p":      on_p,
        "width_p":   width_p,
        "mirror_n":  1 / (2 * math.pi * loop[1][1]),
        "mirror_p":  1 / (2 * math.pi * loop[0][1]),
        "swing_rise": MIRROR_SWING,
        "swing_fall": MIRROR_SWING,
        "cmiller":   CMILLER,
        "gain":      10 ** (figures["openloop"]["gain_db"] / 20),
        "rout":      1 / (2 * math.pi * loop[0.5][2] * LOAD),
        "share_vdd": supply_share(figures["psrr"]["psrr_vdd_db"], loop[0.5][0]),
        "share_vss": supply_share(figures["psrr"]["psrr_gnd_db"], loop[0.5][0]),
        "iq":        figures["quiescent"]["iq_ma"] * 1e-3 - IBIAS,
        "iq_out":    abs(float(source[middle])),
        "trim_step": figures["trim_step"],
    }, max(fit[3] for fit in loop.values())


def calibrate(circuit, model, transistor):
    """Scale the slew currents and the mirror swings until the model's 20-80 % slews and its
    overshoots after the rising and after the falling 1 V steps are the transistors'.

    The lower rail sets the PMOS pair's currents, mid-supply the gain with both pairs, and the upper
    rail the NMOS pair's rising current. The steps at the rails pass the other pair's turn-on, so the
    updates are damped to avoid swinging between them. A wider mirror swing leaves more of the
    mirror's lag at the end of a slew, and more overshoot, in that slew's direction.
    """
    target = {level: slews(*transistor[level]) for level in LEVELS}
    target_overshoot = overshoots(transistor)
    for attempt in range(CALIBRATIONS):
        waves = model_steps(circuit, model, f"model_calibration_{attempt + 1}")
        found = overshoots(waves)
        for direction in ("rise", "fall"):
            if target_overshoot[direction] > 0 and found[direction] > 0:
                model[f"swing_{direction}"] *= min(4, max(0.25, target_overshoot[direction] / found[direction]))
        modelled = {level: slews(*waves[level]) for level in LEVELS}
        for direction in ("rise", "fall"):
            ratio = {level: target[level][direction] / modelled[level][direction] for level in LEVELS}
            model[f"{direction}_p"] *= math.sqrt(ratio[0])
            model[f"both_{direction}"] = (1 + model[f"both_{direction}"]) * math.sqrt(ratio[0.5]) - 1
        # Both pairs conduct through the falling step at the upper rail, as through the one at
        # mid-supply, so fall_n keeps the transistors' slope there. Scaling it as well has no fixed
        # point, since both_fall and fall_p then undo it.
        model["rise_n"] *= math.sqrt(target[1]["rise"] / modelled[1]["rise"])
    return model


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

UNITS = {
    "gm_n": ("gm_n_us", 1e6), "gm_p": ("gm_p_us", 1e6),
    "rise_n": ("rise_n_ua", 1e6), "fall_n": ("fall_n_ua", 1e6),
    "rise_p": ("rise_p_ua", 1e6), "fall_p": ("fall_p_ua", 1e6),
    "both_rise": ("both_rise_pct", 100), "both_fall": ("both_fall_pct", 100),
    "vos_n": ("vos_n_uv", 1e6), "vos_p": ("vos_p_uv", 1e6), "vos_both": ("vos_both_uv", 1e6),
    "on_n": ("on_n_v", 1), "width_n": ("width_n_mv", 1e3),
    "on_p": ("on_p_v", 1), "width_p": ("width_p_mv", 1e3),
    "mirror_n": ("mirror_n_ns", 1e9), "mirror_p": ("mirror_p_ns", 1e9),
    "swing_rise": ("swing_rise_mv", 1e3), "swing_fall": ("swing_fall_mv", 1e3),
    "cmiller": ("cmiller_pf", 1e12), "gain": ("gain_db", None), "rout": ("rout_ohm", 1),
    "share_vdd": ("share_vdd_pct", 100), "share_vss": ("share_vss_pct", 100),
    "iq": ("iq_ua", 1e6), "iq_out": ("iq_out_ua", 1e6), "trim_step": ("trim_step_uv", 1e6),
}


def report(model, transistor, modelled, offsets):
    error, (level, direction) = worst_error(transistor, modelled)
    lines = [f"settling_error_pct = {error:.6g}",
             f"worst_level = {level:g}",
             f"worst_rising = {int(direction == 'rise')}",
             f"model_settling_ns = {max(modelled.values()) * 1e9:.6g}",
             f"transistor_settling_ns = {max(transistor.values()) * 1e9:.6g}"]
    for (level, direction), value in sorted(modelled.items()):
        tag = f"{direction}_{level_name(level)}"
        lines.append(f"model_{tag}_ns = {value * 1e9:.6g}")
        lines.append(f"transistor_{tag}_ns = {transistor[level, direction] * 1e9:.6g}")
    for level in LEVELS:
        lines.append(f"model_offset_{level_name(level)}_uv = {offsets['model'][level] * 1e6:.6g}")
        lines.append(f"transistor_offset_{level_name(level)}_uv = {offsets['transistor'][level] * 1e6:.6g}")
    for key, value in model.items():
        name, scale = UNITS[key]
        lines.append(f"{name} = {20 * math.log10(value) if scale is None else value * scale:.6g}")
    return lines


def agreement(circuit):
    figures = transistor_figures(circuit)
    model, fit_error = parameters(figures, circuit.vdd)
    offsets = {"transistor": sweep_offsets(figures["sweep"], circuit.vdd)}
    model = fit_offsets(circuit, model, offsets["transistor"])
    model = calibrate(circuit, model, figures["steps"])
    waves = model_steps(circuit, model, "model_steps")
    offsets["model"] = model_offsets(circuit, {"model": model}, "model_offsets")["model"]
    transistor, modelled = {}, {}
    for level in LEVELS:
        for direction, value in settling(*figures["steps"][level]).items():
            transistor[level, direction] = value
        for direction, value in settling(*waves[level]).items():
            modelled[level, direction] = value
    return report(model, transistor, modelled, offsets) + [f"loop_fit_error_pct = {fit_error * 100:.4g}"]


def signoff_circuit():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    if missing := [name for name in names if not os.environ.get(name)]:
        raise ModelError(f"{', '.join(missing)} not set. Give --corner to run by hand.")
    return Circuit(Path(os.environ["SIGNOFF_HEADER"]), [Path(os.environ["SIGNOFF_NETLIST"])],
                   Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_TEMP"]))


def hand_circuit(arguments):
    corner = corners.corner(arguments.corner)
    folder = Path(arguments.folder or ROOT / "build" / "model" / corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corners.header(corner))
    netlists = []
    for cell in CELLS:
        extracted = ROOT / "build" / "extracted" / f"{cell}.joined.spice"
        schematic = ROOT / "build" / "netlist" / f"{cell}.spice"
        netlists.append(extracted if extracted.exists() and not arguments.schematic else schematic)
    if missing := [str(path) for path in netlists if not path.exists()]:
        raise ModelError(f"{', '.join(missing)} not built. Run make netlist extract.")
    return Circuit(header, netlists, folder, corner.vdd, corner.temp)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m davit.model",
                                     description="Davit-rail model parameters and settling agreement at one corner.")
    parser.add_argument("--corner", help="locked corner, e.g. tt_3v3_27 (default: the SIGNOFF_* setup)")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics of the drawn leaves")
    parser.add_argument("--folder", type=Path, help="run folder (default build/model/CORNER)")
    arguments = parser.parse_args(argv)

    try:
        if not OSDI.exists():
            raise ModelError(f"{OSDI} is not built. Run make model.")
        circuit = hand_circuit(arguments) if arguments.corner else signoff_circuit()
        lines = agreement(circuit)
    except (SimulationError, ModelError, KeyError, OSError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"ngspice_runs = {circuit.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
