# ---------------------------------------------------------------------------
# test_trim.py    Offset trim search, verification and runs
# ---------------------------------------------------------------------------

import csv
import re
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

from davit import corners, ngspice, trim
from davit.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"
STEP = 0.19


# ---------------------------------------------------------------------------
# Model trim DACs
# ---------------------------------------------------------------------------

def dac(offset_mid, weights=(1, 2, 4, 8, 16, 32), step=STEP):
    """Offset per code of a DAC with the given bit weights, in LSB steps."""
    def offset(code):
        units = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        return offset_mid + step * (units - 32)
    return offset


class Counted:
    def __init__(self, offset):
        self.offset = offset
        self.calls = []

    def __call__(self, codes):
        self.calls.append(list(codes))
        return {code: self.offset(code) for code in codes}


def table(name):
    with open(CASES / name) as handle:
        return {int(row["code"]): float(row["offset_mv"]) for row in csv.DictReader(handle)}


# ---------------------------------------------------------------------------
# Search on a linear DAC
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset_mid, searched, kept, left", [
    (+2.5,  18, 19, +0.03),
    (-2.5,  45, 45, -0.03),
    (+0.05, 31, 32, +0.05),
    (-0.15, 32, 33, +0.04),
    (+6.0,   0,  0, -0.08),
    (-5.9,  63, 63, -0.01),
    (+6.17,  0,  0, +0.09),
])
def test_search_finds_code(offset_mid, searched, kept, left):
    measure = Counted(dac(offset_mid))
    assert trim.search(measure) == searched

    result = trim.trim(Counted(dac(offset_mid)))
    assert result.code == kept
    assert result.trimmed_mv == pytest.approx(left, abs=1e-9)
    assert result.untrimmed_mv == pytest.approx(offset_mid, abs=1e-9)
    assert not result.out_of_range
    assert result.problems == []


def test_search_measures_one_code_a_bit():
    measure = Counted(dac(+2.5))
    trim.search(measure)
    assert measure.calls == [[32], [16], [24], [20], [18], [19]]


def test_raised_code_lowers_positive_offset():
    result = trim.trim(Counted(dac(+1.0)))
    assert result.code < 32
    result = trim.trim(Counted(dac(-1.0)))
    assert result.code > 32


@pytest.mark.parametrize("offset_mid, code, left", [
    (+7.0,  0, +0.92),
    (-7.0, 63, -1.11),
    (+6.2,  0, +0.12),
    (-6.0, 63, -0.11),
])
def test_offset_beyond_range(offset_mid, code, left):
    result = trim.trim(Counted(dac(offset_mid)))
    assert result.code == code
    assert result.trimmed_mv == pytest.approx(left, abs=1e-9)
    assert result.out_of_range
    assert not result.far_from_zero
    assert "out of trim range" in result.problems[0]
    assert not any("next to zero" in problem for problem in result.problems)


# ---------------------------------------------------------------------------
# Residual of the kept code
# ---------------------------------------------------------------------------

def inverted_search(measure, table=None):
    """Deliberate test bug: search() with its decision turned over."""
    table = {} if table is None else table
    code = 0
    for bit in reversed(range(trim.BITS)):
        trial = code | 1 << bit
        trim.read(measure, [trial], table)
        if table[trial] > 0:
            code = trial
    return code


def ending_at(found):
    def search(measure, table):
        trim.read(measure, [found], table)
        return found
    return search


def bent(offsets):
    """A linear DAC about zero with some codes read as given."""
    return lambda code: offsets.get(code, STEP * (code - 32))


@pytest.mark.parametrize("offset_mid, kept, left", [
    (+0.5, 62, +0.5 + 30 * STEP),
    (-0.5,  1, -0.5 - 31 * STEP),
])
def test_search_far_from_zero_is_reported(monkeypatch, offset_mid, kept, left):
    monkeypatch.setattr(trim, "search", inverted_search)
    result = trim.trim(Counted(dac(offset_mid)))
    assert result.code == kept
    assert result.trimmed_mv == pytest.approx(left)
    assert result.far_from_zero and not result.out_of_range
    assert result.linearity.problems == []
    assert result.problems[0].startswith(f"kept code {kept} leaves")


@pytest.mark.parametrize("found, far", [(34, False), (35, True)])
def test_residual_is_held_to_one_step(monkeypatch, found, far):
    # The kept code sits one below the end, one step from zero when found is 34 and two when 35.
    monkeypatch.setattr(trim, "search", ending_at(found))
    result = trim.trim(Counted(dac(0.0)))
    assert result.code == found - 1
    assert result.trimmed_mv == pytest.approx((found - 33) * STEP)
    assert result.far_from_zero is far


@pytest.mark.parametrize("below, above, far", [
    (0.19, 0.40, False),
    (0.40, 0.19, False),
    (0.19, 0.25, True),
    (0.25, 0.19, True),
])
def test_residual_takes_the_larger_step(monkeypatch, below, above, far):
    monkeypatch.setattr(trim, "search", ending_at(34))
    result = trim.trim(Counted(bent({32: 0.3 - below, 33: 0.3, 34: 0.3 + above, 35: 0.3 + above + STEP})))
    assert result.code == 33
    assert result.far_from_zero is far


def test_good_table_passes_residual_check():
    for offset_mid in (-5.9, -2.5, -0.15, 0.05, 2.5, 6.0):
        result = trim.trim(Counted(dac(offset_mid)))
        assert abs(result.trimmed_mv) <= STEP / 2 + 1e-9
        assert not result.far_from_zero and result.problems == []


# ---------------------------------------------------------------------------
# Verification of the DAC
# ---------------------------------------------------------------------------

def test_linear_dac_verifies():
    linearity = trim.trim(Counted(dac(1.3))).linearity
    assert linearity.unit_mv == pytest.approx(STEP, abs=1e-12)
    assert linearity.ratios == pytest.approx([1] * 6)
    assert linearity.steps == pytest.approx({16: STEP, 32: STEP, 48: STEP})
    assert linearity.problems == []


def test_heavy_msb_fails():
    offsets = table("trim_heavy_msb.csv")
    assert len(offsets) == 64
    result = trim.trim(Counted(offsets.__getitem__))
    linearity = result.linearity
    assert linearity.steps[32] == pytest.approx(2.5 * STEP, abs=1e-4)
    assert any(problem.startswith("step 31 to 32") for problem in linearity.problems)
    assert result.problems


def test_doubled_lsb_fails():
    linearity = trim.trim(Counted(dac(0.4, (2, 2, 4, 8, 16, 32)))).linearity
    assert linearity.ratios[0] == pytest.approx(2, abs=0.01)
    assert any(problem.startswith("bit 0 weighs") for problem in linearity.problems)


def test_reversed_order_fails():
    result = trim.trim(Counted(dac(0.4, step=-STEP)))
    assert result.linearity.unit_mv == pytest.approx(-STEP)
    assert any("reversed" in problem for problem in result.problems)


@pytest.mark.parametrize("weights", [(1, 2, 4, 8, 16, 40), (1, 2, 4, 8, 16, 24), (1, 2, 4, 8, 21, 32)])
def test_misweighted_bits_fail(weights):
    assert trim.trim(Counted(dac(0.4, weights))).linearity.problems


def test_small_errors_pass():
    assert trim.trim(Counted(dac(0.4, (1.05, 2.1, 3.9, 8.1, 16.2, 32.6)))).linearity.problems == []


def test_changed_sample_is_refused():
    readings = iter([0.4, -0.5, -0.3, -0.2, -0.1, 0.05])

    def measure(codes):
        if len(codes) == 1:
            return {codes[0]: next(readings)}
        return {code: dac(-3.0)(code) for code in codes}

    with pytest.raises(trim.TrimError, match="same mismatch sample"):
        trim.trim(measure)


def test_drift_is_magnitude_in_uv_per_c():
    assert trim.drift({-40.0: 0.1, 85.0: -0.2}) == pytest.approx(2.4)
    assert trim.drift({-40.0: -0.2, 85.0: 0.1}) == pytest.approx(2.4)


# ---------------------------------------------------------------------------
# ngspice layer with a model DUT in place of ngspice
# ---------------------------------------------------------------------------

class ModelDut:
    """Reads a trim deck's .control block and answers as ngspice would print it."""

    def __init__(self, offset, drift_uv_per_c=0.0, vdd=3.3, tracking_mv=0.7):
        self.offset = offset
        self.drift = drift_uv_per_c
        self.tracking = tracking_mv
        self.vdd = vdd
        self.decks = []

    def __call__(self, deck, folder, name):
        self.decks.append(deck)
        assert "XDUT    VDD 0 INP OUT OUT IBIAS T5 T4 T3 T2 T1 T0 davit_rail" in deck
        levels, temp, values = {}, 27.0, {}
        for line in deck.split(".control")[1].splitlines():
            if match := re.match(r"alter vt(\d) dc=(\S+)", line):
                levels[int(match[1])] = float(match[2])
            elif match := re.match(r"option temp=(\S+)", line):
                temp = float(match[1])
            elif match := re.match(r"let (\w+) =", line):
                assert set(levels.values()) <= {0.0, self.vdd}
                code = sum(1 << bit for bit, level in levels.items() if level == self.vdd)
                values[match[1]] = self.offset(code) + self.drift * 1e-3 * (temp - 27)
        if "tracking_trimmed_mv" in values:
            assert re.search(r"(?m)^dc vin 0\.2 \$&sweep_end 0\.02$", deck) and "RLOAD   OUT     MID     10k" in deck
            values = {"tracking_trimmed_mv": self.tracking}
        return values


def bench(tmp_path, run, **options):
    return trim.Bench(tmp_path / "header.spice", [tmp_path / "cells.spice"], tmp_path, 3.3,
                      top=tmp_path / "top.spice", run=run, **options)


def test_deck_sets_bits_msb_first(tmp_path):
    dut = ModelDut(dac(0.0))
    values = bench(tmp_path, dut).measure([37])
    assert values == {37: pytest.approx(5 * STEP)}
    alters = re.findall(r"alter vt(\d) dc=(\S+)", dut.decks[0])
    assert alters == [("5", "3.3"), ("4", "0"), ("3", "0"), ("2", "3.3"), ("1", "0"), ("0", "3.3")]
    assert "let offset_37 = (v(out) - v(inp)) * 1000" in dut.decks[0]


def test_drift_runs_at_both_temperatures(tmp_path):
    dut = ModelDut(dac(0.0), drift_uv_per_c=2.0)
    values = bench(tmp_path, dut).drift(32)
    assert "option temp=-40\nop" in dut.decks[0]
    assert "option temp=85\nop" in dut.decks[0]
    assert trim.drift(values) == pytest.approx(2.0)


@pytest.mark.parametrize("offset_mid", [-9.0, -5.9, -2.5, -0.15, 0.0, 0.05, 2.5, 6.0, 9.0])
def test_procedure_stays_within_run_limit(tmp_path, offset_mid):
    runner = bench(tmp_path, ModelDut(dac(offset_mid), 1.0))
    result = trim.run_trim(runner)
    assert runner.runs == 9 <= trim.RUN_LIMIT
    assert result.drift_uv_per_c == pytest.approx(1.0)


def test_run_limit_is_enforced(tmp_path):
    runner = bench(tmp_path, ModelDut(dac(0.0)))
    for _ in range(trim.RUN_LIMIT):
        runner.measure([32])
    with pytest.raises(trim.TrimError, match="limit of 25"):
        runner.measure([32])
    assert runner.runs == trim.RUN_LIMIT


def test_supply_comes_from_header():
    assert trim.supply(".option seed=3\n.temp -40\n.param vdd=3.0\n") == 3.0


# ---------------------------------------------------------------------------
# Failed simulations
# ---------------------------------------------------------------------------

def logged(name):
    text = (CASES / name).read_text()
    return lambda deck, folder, run: ngspice.parse(text, run)


def test_garbled_log_loses_its_figure(tmp_path):
    assert ngspice.parse((CASES / "trim_garbled.log").read_text()) == {"offset_31": pytest.approx(-4.080171672)}
    with pytest.raises(SimulationError, match="trim_01.sp printed no offset_32"):
        bench(tmp_path, logged("trim_garbled.log")).measure([32])


def test_log_without_figure_fails(tmp_path):
    with pytest.raises(SimulationError, match="trim_01.sp printed no offset_32, offset_48"):
        bench(tmp_path, logged("trim_no_figure.log")).measure([32, 48])


# ---------------------------------------------------------------------------
# Command line in signoff mode
# ---------------------------------------------------------------------------

@pytest.fixture
def signoff(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=3\n.temp 27\n.param vdd=3.3\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "top.spice").write_text("* top\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(trim, "TOP", tmp_path / "top.spice")
    return monkeypatch


def figures(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


def test_command_prints_figures(signoff, capsys):
    signoff.setattr(ngspice, "run", ModelDut(dac(-2.5), 1.5))
    assert trim.main([]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed == pytest.approx({
        "offset_untrimmed_mv": -2.5,
        "offset_trimmed_mv":   0.03,
        "drift_uv_per_c":      1.5,
        "trim_code":           45,
        "trim_step_mv":        STEP,
        "tracking_trimmed_mv": 0.7,
        "ngspice_runs":        9,
    })


@pytest.mark.parametrize("log", ["trim_garbled.log", "trim_no_figure.log"])
def test_command_fails_on_bad_log(signoff, capsys, log):
    signoff.setattr(ngspice, "run", logged(log))
    assert trim.main([]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "trim: failed:" in output.err and "trim_01" in output.err


@pytest.mark.parametrize("weights, step, message", [
    ((2, 2, 4, 8, 16, 32),    STEP,  "bit 0 weighs"),
    ((1, 2, 4, 8, 16, 33.5),  STEP,  "step 31 to 32"),
    ((1, 2, 4, 8, 16, 32),   -STEP,  "reversed"),
])
def test_command_fails_on_bad_dac(signoff, capsys, weights, step, message):
    signoff.setattr(ngspice, "run", ModelDut(dac(0.4, weights, step)))
    assert trim.main([]) == 2
    assert message in capsys.readouterr().err


def test_command_fails_when_search_ends_far_from_zero(signoff, capsys):
    signoff.setattr(trim, "search", inverted_search)
    signoff.setattr(ngspice, "run", ModelDut(dac(+0.5)))
    assert trim.main([]) == 2
    output = capsys.readouterr()
    assert "trim_code = 62" in output.out
    assert "trim: failed: kept code 62 leaves +6.2000 mV" in output.err


def test_command_fails_out_of_range(signoff, capsys):
    signoff.setattr(ngspice, "run", ModelDut(dac(-7.0)))
    assert trim.main([]) == 2
    assert "out of trim range" in capsys.readouterr().err


def test_command_needs_signoff_setup(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_rewritten_netlist_is_refused(tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n")
    runner = bench(tmp_path, ModelDut(dac(0.0)))
    runner.measure([32])
    (tmp_path / "cells.spice").write_text("* cells, second cut\n")
    with pytest.raises(trim.TrimError, match="changed during the trim"):
        runner.measure([32])


def test_tracking_runs_at_the_trimmed_code(tmp_path):
    dut = ModelDut(dac(-2.5), tracking_mv=1.25)
    runner = bench(tmp_path, dut)
    result = trim.run_trim(runner)
    alters = re.findall(r"alter vt(\d) dc=(\S+)", dut.decks[-1])
    code = sum(1 << int(bit) for bit, level in alters if float(level) > 0)
    assert code == result.code == 45
    assert result.tracking_mv == pytest.approx(1.25)


# ---------------------------------------------------------------------------
# davit_trim cell alone in ngspice
# ---------------------------------------------------------------------------

CORNER = corners.corner("tt_3v3_27")
SCHEMATIC = trim.ROOT / "xschem" / "davit_trim.sch"
HOLD_V = 2.9
CELL_CODES = (0, 31, 32, 33, 63)


def schematic_unit_na():
    found = re.findall(r"unit sink (\d+(?:\.\d+)?) nA", SCHEMATIC.read_text())
    assert len(found) == 1, f"{SCHEMATIC} states no single unit current"
    return float(found[0])


def dac_currents(folder, codes, copies=1, seed=None):
    """Sink current into FT2 less that into FT1, in nA, per copy of the cell and code.

    FT1 and FT2 are held near their level in the buffer at tt_3v3_27, and VBT
    comes from davit_bias on the bench's 10 uA.
    """
    netlists = [trim.NETLISTS / "davit_bias.spice", trim.NETLISTS / "davit_trim.spice"]
    if missing := [str(path) for path in netlists if not path.exists()]:
        raise FileNotFoundError(f"{', '.join(missing)} missing, run make netlist")
    lines = ["* davit_trim alone, summing nodes held", corners.header(CORNER, seed).rstrip()]
    lines += [f".include {path}" for path in netlists]
    lines += ["VDD     VDD     0       {vdd}", "IREF    VDD     IBIAS   10u",
              "XBIAS   VDD 0 IBIAS VBP VCP VCN VBN VBT VBS VTP VTN davit_bias"]
    lines += [f"VT{bit}     T{bit}      0       0" for bit in range(trim.BITS)]
    for copy in range(copies):
        lines += [f"VFT1_{copy}  FT1_{copy}  0  {HOLD_V}", f"VFT2_{copy}  FT2_{copy}  0  {HOLD_V}",
                  f"XTRIM{copy}  VDD 0 T0 T1 T2 T3 T4 T5 VBT FT1_{copy} FT2_{copy} davit_trim"]
    lines += [".control"]
    for code in codes:
        lines += [f"alter vt{bit} dc={CORNER.vdd if code >> bit & 1 else 0:g}" for bit in range(trim.BITS)]
        lines.append("op")
        for copy in range(copies):
            # A sink draws its current out of the holding source's positive terminal.
            lines.append(f"let diff_{code}_{copy} = (i(vft1_{copy}) - i(vft2_{copy})) * 1e9")
            lines.append(f"print diff_{code}_{copy}")
    lines += [".endc", ".end"]
    values = ngspice.run("\n".join(lines) + "\n", folder, "dac")
    return [{code: values[f"diff_{code}_{copy}"] for code in codes} for copy in range(copies)]


def test_dac_cell_is_centred_and_monotonic(tmp_path):
    diff = dac_currents(tmp_path, CELL_CODES)[0]
    unit = (diff[63] - diff[0]) / 126
    assert unit == pytest.approx(schematic_unit_na(), rel=0.03)

    # Code c sinks c units from FT2 and 64 - c from FT1, the centring unit included.
    assert abs(diff[32]) < 0.05 * unit
    assert diff[0] < diff[31] < diff[32] < diff[33] < diff[63]
    assert diff[0] == pytest.approx(-64 * unit, rel=0.02)
    assert diff[32] - diff[31] == pytest.approx(2 * unit, rel=0.1)
    assert diff[33] - diff[32] == pytest.approx(2 * unit, rel=0.1)


def test_dac_msb_group_matches_lower_units(tmp_path):
    copies = dac_currents(tmp_path, (0, 31, 32, 63), copies=30, seed=7)
    errors = []
    for diff in copies:
        unit = (diff[63] - diff[0]) / 126
        errors.append((diff[32] - diff[31]) / 2 / unit - 1)
    sigma = statistics.pstdev(errors)

    # A header without the mismatch sections would give no spread at all.
    assert 0.03 < sigma <= 0.3


def test_schematic_is_the_generated_one(tmp_path):
    generator = trim.ROOT / "xschem" / "davit_trim.py"
    subprocess.run([sys.executable, str(generator), str(tmp_path / "davit_trim.sch")], check=True)
    assert (tmp_path / "davit_trim.sch").read_text() == SCHEMATIC.read_text()


def test_every_unit_is_its_own_device():
    netlist = (trim.NETLISTS / "davit_trim.spice").read_text()
    units = re.findall(r"(?m)^XU(\d)_\d+ D(\d) VBT VSS VSS sg13_hv_nmos w=1u l=20u ng=1 m=1$", netlist)
    assert sorted(int(bit) for bit, drain in units if bit == drain) == sorted(
        bit for bit in range(trim.BITS) for _ in range(1 << bit))
    assert re.search(r"(?m)^XUC DC VBT VSS VSS sg13_hv_nmos w=1u l=20u ng=1 m=1$", netlist)
    assert re.search(r"(?m)^XSC FT1 VDD DC VSS ", netlist)
    assert not re.search(r"(?im)^x.*\sm=(?!1\b)", netlist)
