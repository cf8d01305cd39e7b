# ---------------------------------------------------------------------------
# test_noise.py    Blocks' shares of the output noise
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from davit import noise

ROOT = Path(__file__).resolve().parent.parent
SMALL = ROOT / "tests" / "cases" / "noise_spectra_small.txt"


def test_blocks_from_device_totals_without_their_parts():
    # xa's total is 1 V/rtHz over 2 Hz, its flicker part is left out; xb's
    # rises to 2 V/rtHz and back, a power of 4 V2.
    blocks, whole = noise.block_noise(noise.read_raw(SMALL))
    assert blocks == pytest.approx({"a": np.sqrt(2), "b": 2.0})
    assert whole == pytest.approx(np.sqrt(6))


def test_binary_file_reads_as_the_ascii_one(tmp_path):
    vectors = noise.read_raw(SMALL)
    text = SMALL.read_bytes().split(b"Values:\n")[0]
    table = np.column_stack(list(vectors.values())).astype("<f8")
    path = tmp_path / "binary.raw"
    path.write_bytes(text + b"Binary:\n" + table.tobytes())
    assert noise.block_noise(noise.read_raw(path)) == noise.block_noise(vectors)


def test_blocks_that_do_not_add_up_fail(tmp_path):
    text = SMALL.read_text().replace("\t2.2360679775\n", "\t3.2360679775\n")
    path = tmp_path / "off.raw"
    path.write_text(text)
    with pytest.raises(noise.NoiseError, match="the blocks add to"):
        noise.block_noise(noise.read_raw(path))


@pytest.mark.parametrize("old, new, message", [
    ("\t0.5\n\t2\n", "\tx\n\t2\n", "garbled values"),
    ("No. Points: 3", "No. Points: 4", "garbled values"),
    ("No. Variables: 5", "No. Variables: five", "garbled header"),
    ("onoise_spectrum", "onoise_total", "lack frequency or onoise_spectrum"),
    ("onoise_n.xdut.xa.xm1.nmos\t", "onoise_n.xdut.xa.xm1.pmos\t", "the blocks add to"),
])
def test_garbled_spectra_fail(tmp_path, old, new, message):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(noise.NoiseError, match=message):
        noise.block_noise(noise.read_raw(path))


def test_command_prints_each_block_and_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "davit.noise", str(SMALL)], capture_output=True, text=True,
                            cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["noise_a_uv = 1.41421e+06", "noise_b_uv = 2e+06"]
    result = subprocess.run([sys.executable, "-m", "davit.noise", str(tmp_path / "none.raw")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and "cannot read" in result.stderr


def test_spectra_of_another_top_cell_fail(tmp_path):
    path = tmp_path / "other.raw"
    path.write_text(SMALL.read_text().replace("xdut", "xother"))
    with pytest.raises(noise.NoiseError, match="no device spectra"):
        noise.block_noise(noise.read_raw(path))
