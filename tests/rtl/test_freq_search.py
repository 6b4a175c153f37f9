"""Worst residual of the FREQ search of msc_sequencer, over every target code and count error."""

import math
import re
from pathlib import Path

import pytest

TOP = Path(__file__).resolve().parents[2] / "rtl" / "msc_logic.sv"
MHZ_PER_WINDOW = 3200.0  # 8 * 400 MHz: one count of ring/8 in a one-cycle window
LSB_MHZ = (1.0, 1.5, 2.0, 2.5)
RESIDUAL_LIMIT_MHZ = 40.0


def parameters(text):
    found = dict(re.findall(r"parameter int (\w+) = (\d+)", text))
    if not found:
        raise ValueError("no parameters found")
    count = int(found["FreqStepCount"])
    steps = [int(found[f"FreqStep{i}"]) for i in range(count)]
    windows = [int(found[f"FreqWindow{i}"]) for i in range(count)]
    return int(found["FreqStart"]), steps, windows


def readings(error_counts):
    """Every integer count within one edge of the true error, as the sampler can give."""
    low, high = math.floor(error_counts) - 1, math.ceil(error_counts) + 1
    return [m for m in range(low, high + 1) if error_counts - 1 < m < error_counts + 1]


def worst_residual(start, steps, windows, lsb_mhz):
    """Largest |code - target| in MHz after the search, over targets 0 to 511 and every reading."""
    worst = 0.0
    for target in range(512):
        codes = {start}
        for step, window in zip(steps, windows):
            count_mhz = MHZ_PER_WINDOW / window
            following = set()
            for code in codes:
                for reading in readings((code - target) * lsb_mhz / count_mhz):
                    moved = code - step if reading > 0 else code + step if reading < 0 else code
                    following.add(min(511, max(0, moved)))
            codes = following
        worst = max(worst, max(abs(code - target) * lsb_mhz for code in codes))
    return worst


def test_parameters_are_read():
    start, steps, windows = parameters("parameter int FreqStart = 7,\nparameter int FreqStepCount = 2,\n"
                                       "parameter int FreqStep0 = 3,\nparameter int FreqStep1 = 1,\n"
                                       "parameter int FreqWindow0 = 64,\nparameter int FreqWindow1 = 128,\n")
    assert (start, steps, windows) == (7, [3, 1], [64, 128])
    with pytest.raises(ValueError):
        parameters("module empty; endmodule")


def test_known_residual():
    # With 1 MHz LSBs and 3200-cycle windows one count is one code, so a reading is
    # exact one code away from the target and a binary search ends within one code.
    assert worst_residual(256, [128, 64, 32, 16, 8, 4, 2, 1], [3200] * 8, 1.0) == pytest.approx(1.0)
    # steps that cannot reach code 0 from 256 leave the lowest targets far off
    assert worst_residual(256, [16, 8], [3200] * 2, 1.0) >= 256 - 24


def test_rtl_schedule_residual():
    start, steps, windows = parameters(TOP.read_text())
    worst = max(worst_residual(start, steps, windows, lsb) for lsb in LSB_MHZ)
    assert worst <= RESIDUAL_LIMIT_MHZ, f"FREQ leaves up to {worst:.1f} MHz"
