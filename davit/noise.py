# ---------------------------------------------------------------------------
# noise.py    Output noise of each block, from the noise bench
# ---------------------------------------------------------------------------
"""Reads the output noise spectra that bench/noise.sp writes and prints the
integrated output noise of each block of davit_rail, as

    noise_<block>_uv = <microvolts>

ngspice gives each device a total spectrum (onoise_<type>.xdut.<block>...)
and the parts that make it up (the same name with a suffix, such as
_flicker), which are not counted again. The blocks' powers must add up to the integral of
the output spectrum to within a percent, or the spectra were not read right.

    python3 -m davit.noise [RAW]      (default $SIGNOFF_DIR/noise_spectra.raw)
"""

import os
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from .raw import RawError, print_report, read_raw

NOISE = "onoise_"
TOP = "xdut."
TOTAL = "onoise_spectrum"
AGREEMENT = 0.01


# Spectra that cannot be read or do not add up
NoiseError = RawError


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------

def device_totals(vectors):
    """{device path under xdut: total spectrum}, leaving out the parts of each total."""
    paths = {}
    for name, values in vectors.items():
        kind, _, path = name.partition(".")
        if kind.startswith(NOISE) and len(kind) == len(NOISE) + 1 and path.startswith(TOP):
            paths[path[len(TOP):]] = values
    return {path: values for path, values in paths.items()
            if not any(path.startswith(other + "_") for other in paths)}


def block_noise(vectors):
    """{block: integrated output noise in volts} and the whole output noise."""
    if "frequency" not in vectors or TOTAL not in vectors:
        raise NoiseError(f"the spectra lack frequency or {TOTAL}")
    frequency = vectors["frequency"]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the frequencies do not rise")

    power = defaultdict(float)
    for device, spectrum in device_totals(vectors).items():
        block = device.split(".")[0] if "." in device else "top"
        power[block.removeprefix("x")] += np.trapezoid(spectrum ** 2, frequency)
    if not power:
        raise NoiseError("no device spectra under xdut")
    whole = np.trapezoid(vectors[TOTAL] ** 2, frequency)
    if abs(sum(power.values()) - whole) > AGREEMENT * whole:
        raise NoiseError(f"the blocks add to {1e6 * np.sqrt(sum(power.values())):.4g} uV, "
                         f"the output spectrum to {1e6 * np.sqrt(whole):.4g} uV")
    return {block: float(np.sqrt(value)) for block, value in power.items()}, float(np.sqrt(whole))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = argv[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "noise_spectra.raw"
    else:
        print(__doc__, file=sys.stderr)
        return 2
    def produce():
        blocks, _ = block_noise(read_raw(path))
        return [f"noise_{block}_uv = {1e6 * volts:.6g}" for block, volts in sorted(blocks.items())]

    return print_report("noise", produce)


if __name__ == "__main__":
    sys.exit(main())
