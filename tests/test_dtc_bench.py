import re

import pytest

from funsync import dtc_bench


def levels(first, count, bit):
    line = next(line for line in dtc_bench.code_sources(first, count).splitlines() if line.startswith(f"VC{bit} "))
    pairs = re.findall(r"(\S+) \{(\S+)\*vdd\}", line[line.index("PWL(") + 4:-1])
    return [(float(time), float(level)) for time, level in pairs]


def test_sources_hold_the_full_code_then_count_from_first():
    # Codes 511, 255, 256, 257: bit 8 reads 1, 0, 1, 1 and its low-active source 0, 1, 0, 0
    assert levels(255, 3, 8) == [(0.0, 0.0), (pytest.approx(47.95e-9), 0.0), (pytest.approx(48.05e-9), 1.0),
                                 (pytest.approx(67.95e-9), 1.0), (pytest.approx(68.05e-9), 0.0)]


def test_unchanged_bit_has_one_level():
    # Bit 1 of 511, 2 and 3 stays 1
    assert levels(2, 2, 1) == [(0.0, 0.0)]
